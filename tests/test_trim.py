"""The trim procedure against tables with known answers (tests/cases/trim/*.json)."""
import json
from pathlib import Path

import pytest

from aucab import trim

CASES = sorted(Path(__file__).parent.joinpath("cases", "trim").glob("*.json"))


class Instrument:
    """A tester's meter over a table, damaging one reading as the case says."""

    def __init__(self, table_ma, fault=None):
        self.table_ma, self.fault, self.read = table_ma, fault or {}, []

    def __call__(self, code):
        self.read.append(code)
        reading = trim.Reading(code, self.table_ma[code])
        if self.fault.get("code") != code:
            return reading
        kind = self.fault["kind"]
        if kind == "missing":
            return None
        if kind == "value":
            return trim.Reading(code, self.fault["value"])
        if kind == "stale":
            return trim.Reading(code, self.table_ma[code - 1])
        if kind == "echo":
            return trim.Reading(self.fault["echo"], self.table_ma[code])
        raise AssertionError(f"unknown fault {kind}")


def test_cases_are_there():
    assert len(CASES) >= 21, "the trim cases are missing: run tests/cases/trim/make_cases.py"


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path):
    case = json.loads(path.read_text())
    instrument = Instrument(case["table_ma"], case.get("fault"))
    expect = case["expect"]
    if "code" in expect:
        result = trim.trim(instrument)
        assert result.code == expect["code"]
        assert result.drain_ma == case["table_ma"][expect["code"]]
        assert result.table_ma == tuple(case["table_ma"])
        if 0 < result.code < 15:
            assert abs(result.drain_ma - trim.TARGET_MA) <= 0.5 * 0.2 + 1e-9  # half a 0.2 mA step
        else:
            assert abs(result.drain_ma - trim.TARGET_MA) <= trim.ACCEPT_FRACTION * trim.TARGET_MA
    elif "reject" in expect:
        with pytest.raises(trim.RejectedPart, match=expect["reject"]):
            trim.trim(instrument)
    else:
        with pytest.raises(trim.BadReading, match=expect["bad"]):
            trim.trim(instrument)


def test_every_code_is_read_in_order():
    instrument = Instrument([2.45 + 0.2 * code for code in range(16)])
    trim.trim(instrument)
    assert instrument.read == list(range(16))


def test_search_alone_finds_the_nearer_neighbour_on_both_sides():
    table = [3.0 + 0.2 * code for code in range(16)]  # 4.0 mA lies exactly on code 5
    assert trim.search(table) == 5
    assert trim.search([value + 0.09 for value in table]) == 5   # code 5 at 4.09, code 4 at 3.89: 5 nearer
    assert trim.search([value + 0.11 for value in table]) == 4   # code 5 at 4.11, code 4 at 3.91: 4 nearer


def test_bits_and_error():
    result = trim.Trimmed(9, 4.05, tuple(range(16)))
    assert result.bits() == "1001"
    assert result.error_pct == pytest.approx(1.25)
