"""Production trim of Aucab's idle drain current, as the tester runs it at 27 C and 3.3 V, RF off."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

TARGET_MA = 4.0
# The trimmed idle must hold 4 mA within 10 % over supply and temperature, and quantisation takes
# 2.5 % of that (half a 5 % step). A part whose nearest code is more than 5 % away is rejected.
ACCEPT_FRACTION = 0.05
CODES = tuple(range(16))


class TrimError(Exception):
    """The procedure stopped: no code is recorded. `reason` says why in a tester's words."""

    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


class BadReading(TrimError):
    """A reading that can't be used: missing, garbled, stale or for another code."""


class RejectedPart(TrimError):
    """The readings are good, and the part is bad: reversed, non-monotonic, out of range."""


@dataclasses.dataclass(frozen=True)
class Reading:
    """What the instrument returns: the code it set (echoed back) and the drain feed's mean current."""

    code: int
    drain_ma: float


@dataclasses.dataclass(frozen=True)
class Trimmed:
    code: int
    drain_ma: float
    table_ma: tuple  # the reading of each code, 0000 first

    @property
    def error_pct(self):
        return 100.0 * (self.drain_ma - TARGET_MA) / TARGET_MA

    def bits(self):
        """The code as the pins t3 t2 t1 t0 carry it."""
        return format(self.code, "04b")


def read_code(measure, code, previous_ma=None):
    """One reading of one code, checked. `measure(code)` is the instrument: it returns a Reading."""
    reading = measure(code)
    if reading is None:
        raise BadReading(f"code {code:04b}: no reading")
    try:
        echoed = int(reading.code)
        drain_ma = float(reading.drain_ma)
    except (AttributeError, TypeError, ValueError):
        raise BadReading(f"code {code:04b}: garbled reading {reading!r}") from None
    if echoed != reading.code:
        raise BadReading(f"code {code:04b}: garbled echo {reading.code!r}")
    if echoed != code:
        raise BadReading(f"code {code:04b}: the instrument echoed {echoed:04b}, so the reading belongs to another code")
    if not math.isfinite(drain_ma) or drain_ma <= 0:
        raise BadReading(f"code {code:04b}: garbled current {reading.drain_ma!r} mA (a sentinel or a failed measurement)")
    if previous_ma is not None and drain_ma == previous_ma:
        raise BadReading(f"code {code:04b}: {drain_ma} mA repeats the previous reading exactly, so it is stale")
    return drain_ma


def read_table(measure):
    # Every code is read, not just the search path, so that a reversed pair or an oversized step
    # off the path can't pass unseen. Sixteen readings cost a tester little.
    table, previous = [], None
    for code in CODES:
        previous = read_code(measure, code, previous)
        table.append(previous)
    return tuple(table)


def check_table(table_ma, target_ma=TARGET_MA):
    if table_ma[-1] < table_ma[0]:
        raise RejectedPart(f"reversed table: 1111 reads {table_ma[-1]:.4f} mA, below 0000 at {table_ma[0]:.4f} mA")
    for code in CODES[:-1]:
        if table_ma[code + 1] <= table_ma[code]:
            raise RejectedPart(f"non-monotonic table: {code + 1:04b} reads {table_ma[code + 1]:.4f} mA, "
                               f"not above {code:04b} at {table_ma[code]:.4f} mA")


def search(table_ma, target_ma=TARGET_MA):
    """Binary search for the least code reading at least the target, then the nearer of it and its lower neighbour."""
    low, high = 0, len(table_ma) - 1
    if table_ma[high] < target_ma:
        return high
    while low < high:
        middle = (low + high) // 2
        if table_ma[middle] >= target_ma:
            high = middle
        else:
            low = middle + 1
    code = high
    if code > 0 and target_ma - table_ma[code - 1] < table_ma[code] - target_ma:
        code -= 1
    return code


def trim(measure, target_ma=TARGET_MA, accept_fraction=ACCEPT_FRACTION):
    """The whole procedure: returns Trimmed, or raises BadReading or RejectedPart."""
    table = read_table(measure)
    check_table(table, target_ma)
    code = search(table, target_ma)
    if abs(table[code] - target_ma) > accept_fraction * target_ma:
        if target_ma < table[0] or target_ma > table[-1]:
            raise RejectedPart(f"out of trim range: the nearest code {code:04b} reads {table[code]:.4f} mA, "
                               f"more than {100 * accept_fraction:g} % from {target_ma} mA")
        raise RejectedPart(f"nearest code {code:04b} reads {table[code]:.4f} mA, more than "
                           f"{100 * accept_fraction:g} % from {target_ma} mA: a step is too large")
    return Trimmed(code, table[code], table)


USAGE = """\
Reads a tester's log of the trim table, runs the trim procedure on it and prints the chosen code.

The log holds one line for each code 0 to 15, in any order: the code and then the drain current in
mA, separated by whitespace or a comma. Blank lines and everything after a # are ignored. The first
line may be the header code,drain_ma that the idle bench writes in trim_table.csv.

A code is written either in decimal (0 to 15, one or two digits) or as exactly four binary digits,
read as the pins t3 t2 t1 t0 carry it. So 1000 is code 8 and 0010 is code 2, while 10 is code ten.

The current may be any number. A nan, zero or negative reading is passed on, and the procedure
rejects it as garbled, as it would from the instrument.

Exit status: 0 trimmed (the code on standard output), 1 part rejected, 2 log unreadable or a bad
reading (the reason on standard error).

example:
  python3 -m aucab.trim trim_table.csv
  code 1000 (8): 4.05 mA, +1.25 % from 4 mA
"""

SEPARATOR = re.compile(r"\s*,\s*|\s+")
BINARY_CODE = re.compile(r"[01]{4}")
DECIMAL_CODE = re.compile(r"[0-9]{1,2}")
HEADER = ["code", "drain_ma"]


class UnreadableLog(Exception):
    def __init__(self, reason, line=None):
        super().__init__(reason)
        self.reason, self.line = reason, line


def parse_code(text):
    if BINARY_CODE.fullmatch(text):
        return int(text, 2)
    if DECIMAL_CODE.fullmatch(text) and int(text) in CODES:
        return int(text)
    raise ValueError(f"code {text!r} is neither 0 to 15 nor four binary digits")


def parse_current(text):
    # float() also takes "1_000" as a thousand, which no meter writes.
    if "_" not in text:
        try:
            return float(text)
        except ValueError:
            pass
    raise ValueError(f"current {text!r} is not a number")


def parse_log(text):
    """The log's readings as {code: (drain_ma, line number)}."""
    readings, first = {}, True
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = SEPARATOR.split(line)
        if first and [field.lower() for field in fields] == HEADER:
            first = False
            continue
        first = False
        if len(fields) != 2:
            raise UnreadableLog(f"expected a code and a current, found {len(fields)} fields", number)
        try:
            code, drain_ma = parse_code(fields[0]), parse_current(fields[1])
        except ValueError as error:
            raise UnreadableLog(str(error), number) from None
        if code in readings:
            raise UnreadableLog(f"code {code:04b} logged twice (first on line {readings[code][1]})", number)
        readings[code] = (drain_ma, number)
    if not readings:
        raise UnreadableLog("no readings in the log")
    return readings


def report(name, line, reason, status):
    where = name if line is None else f"{name}:{line}"
    print(f"{where}: {reason}", file=sys.stderr)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aucab.trim", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("readings", help="the tester's log of the trim table, or - for standard input")
    name = parser.parse_args(argv).readings

    # read the log
    try:
        if name == "-":
            name, data = "<stdin>", sys.stdin.buffer.read()
        else:
            data = Path(name).read_bytes()
        text = data.decode("utf-8-sig")
    except OSError as error:
        return report(name, None, f"cannot read the log: {error.strerror}", 2)
    except UnicodeDecodeError:
        return report(name, None, "cannot read the log: not a text file", 2)
    try:
        readings = parse_log(text)
    except UnreadableLog as error:
        return report(name, error.line, error.reason, 2)

    # the log as the instrument
    asked = []

    def measure(code):
        asked.append(code)
        if code not in readings:
            return None
        return Reading(code, readings[code][0])

    try:
        result = trim(measure)
    except RejectedPart as error:
        return report(name, None, f"part rejected: {error.reason}", 1)
    except BadReading as error:
        if asked[-1] not in readings:
            return report(name, None, f"{error.reason} (the code is not in the log)", 2)
        return report(name, readings[asked[-1]][1], error.reason, 2)
    print(f"code {result.bits()} ({result.code}): {result.drain_ma:g} mA, "
          f"{result.error_pct:+.2f} % from {TARGET_MA:g} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
