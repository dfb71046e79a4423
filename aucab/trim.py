"""Production trim of Aucab's idle drain current: the tester's procedure.

At 27 C and 3.3 V, RF off, the tester steps the 4-bit code on the pins t3..t0 and reads the mean
current of the drain feed (a source of its own, so it reads the drain current alone). The
procedure, as a flow chart:

    1. Read every code, 0000 to 1111, in order. Each reading must carry the code that the
       instrument set (the echo), a finite current, and must not repeat the previous reading
       exactly (a measurement that failed and kept its old value): otherwise stop, no code.
    2. Reject the part if the table is reversed (1111 reads below 0000) or if any step fails to
       rise (non-monotonic): the trim ladder is broken and no code can be trusted.
    3. Binary search: the least code whose reading is at least 4 mA (1111 if none is).
    4. Compare it with its lower neighbour and keep the nearer reading (half a step at most).
    5. Reject the part if the kept reading is more than ACCEPT_FRACTION from 4 mA: out of trim
       range when 4 mA lies beyond an end of the table, otherwise a step too large (a bad carry,
       say). Trimmed, such a part would ship outside its limit. A part whose end code reads inside
       the window is trimmed to that code.
    6. Record the chosen code, its reading and the whole table.

Why every code is read, and not only the four or five codes that a binary search visits: a
search never looks at most pairs of neighbours, so a reversed pair or an oversized step off its
path would pass unseen. Sixteen readings cost a tester little.

Units are in the names: currents in mA.
"""

import dataclasses
import math

TARGET_MA = 4.0
# The specification holds the trimmed idle current within 10 % of 4 mA over supply and
# temperature. The budget gives quantisation 2.5 % (half of a 5 % step); a part whose nearest
# code is more than 5 % away at the trim point has a faulty step and is rejected.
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
