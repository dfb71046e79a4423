"""Production trim of Aucab's idle drain current, as the tester runs it at 27 C and 3.3 V, RF off."""

import dataclasses
import math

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
