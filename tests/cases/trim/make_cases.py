#!/usr/bin/env python3
"""Writes the trim procedure's test cases, one JSON file each, in this folder.

Each case is a current-versus-code table (mA, code 0000 first) with a known answer: the code to
choose, a rejection of the part, or a bad reading. A `fault` entry damages one reading on its way
from the instrument (missing, a value, a stale repeat, a wrong echo). Run it again after editing:
    python3 tests/cases/trim/make_cases.py
"""
import json
from pathlib import Path


def steps(code_at, value_ma, step_ma=0.2):
    """A straight table: `value_ma` at `code_at`, `step_ma` between codes."""
    return [round(value_ma + (code - code_at) * step_ma, 4) for code in range(16)]


straight = steps(8, 3.85)
swapped = straight[:3] + [straight[4], straight[3]] + straight[5:]
CASES = {
    "known_answer": ("0.2 mA steps, code 1000 at 3.85 mA: 1001 reads 4.05 mA, the nearer", straight, None, {"code": 9}),
    "carry_low": ("R10: target between 0111 (3.95 mA) and 1000 (4.15 mA): 0111 is nearer", steps(7, 3.95), None, {"code": 7}),
    "carry_high": ("R10: target between 0111 (3.87 mA) and 1000 (4.07 mA): 1000 is nearer", steps(7, 3.87), None, {"code": 8}),
    "end_low": ("R10: 0000 reads 3.99 mA: the answer is the lowest code", steps(0, 3.99), None, {"code": 0}),
    "end_high": ("R10: 1111 reads 4.03 mA, 1110 3.83 mA: the answer is the highest code", steps(15, 4.03), None, {"code": 15}),
    "out_of_range_high": ("R10: 0000 already reads 4.3 mA: out of trim range", steps(0, 4.3), None, {"reject": "out of trim range"}),
    "out_of_range_low": ("R10: 1111 reads only 3.7 mA: out of trim range", steps(15, 3.7), None, {"reject": "out of trim range"}),
    "end_high_inside": ("R19: 1111 reads 3.98 mA, 0.5 % under 4 mA and inside the window: trimmed to 1111",
                        steps(15, 3.98), None, {"code": 15}),
    "end_high_outside": ("R19: 1111 reads 3.79 mA, 5.25 % under 4 mA: no code inside the window", steps(15, 3.79), None,
                         {"reject": "out of trim range"}),
    "end_low_inside": ("R19: 0000 reads 4.15 mA, 3.75 % over 4 mA and inside the window: trimmed to 0000",
                       steps(0, 4.15), None, {"code": 0}),
    "end_low_outside": ("R19: 0000 reads 4.21 mA, 5.25 % over 4 mA: no code inside the window", steps(0, 4.21), None,
                        {"reject": "out of trim range"}),
    "reversed": ("the bit order reversed: current falls with the code", straight[::-1], None, {"reject": "reversed"}),
    "non_monotonic_off_path": ("codes 0011 and 0100 swapped (3.05, 2.85 mA), which a binary search never visits",
                               swapped, None, {"reject": "non-monotonic"}),
    "bad_carry_step": ("monotonic, ends span 4 mA, but 0111 reads 3.5 and 1000 4.5 mA: 12.5 % off either way",
                       steps(7, 3.5)[:8] + steps(8, 4.5)[8:], None, {"reject": "step is too large"}),
    "missing_reading": ("R9: the instrument returns nothing for code 0101", straight, {"code": 5, "kind": "missing"}, {"bad": "no reading"}),
    "garbled_text": ("a reading that is text, not a number", straight, {"code": 10, "kind": "value", "value": "4.2 mA?"}, {"bad": "garbled"}),
    "garbled_nan": ("a reading that is not a number", straight, {"code": 3, "kind": "value", "value": "nan"}, {"bad": "garbled"}),
    "sentinel": ("R9: the sentinel written before each reading came back: the measurement failed",
                 straight, {"code": 12, "kind": "value", "value": -1.0}, {"bad": "sentinel"}),
    "stale_repeat": ("R9: code 0110 returns exactly the reading of 0101, a failed measurement that kept its old value",
                     straight, {"code": 6, "kind": "stale"}, {"bad": "stale"}),
    "wrong_echo": ("R9: the reading for 1001 comes back echoed as 1000", straight, {"code": 9, "kind": "echo", "echo": 8}, {"bad": "another code"}),
    "garbled_echo": ("an echo that is not a whole code", straight, {"code": 2, "kind": "echo", "echo": 2.5}, {"bad": "garbled echo"}),
}

if __name__ == "__main__":
    here = Path(__file__).parent
    for name, (about, table, fault, expect) in CASES.items():
        assert len(table) == 16, name
        case = {"generated_by": "tests/cases/trim/make_cases.py", "about": about, "table_ma": table, "expect": expect}
        if fault:
            case["fault"] = fault
        (here / f"{name}.json").write_text(json.dumps(case, indent=1) + "\n")
    print(f"{len(CASES)} cases written")
