"""The tester's command line, python3 -m aucab.trim, on the logs in tests/cases/trim_cli."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/trim_cli"


def run(*arguments, stdin=None):
    return subprocess.run([sys.executable, "-m", "aucab.trim", *arguments], cwd=ROOT, input=stdin,
                          capture_output=True, text=True, timeout=60)


# worked out by hand from the nearer-neighbour rule around 4 mA
TRIMMED = [
    ("known_answer.txt", "code 1000 (8): 4.05 mA"),        # 0111 at 3.85 is 0.15 off, 1000 at 4.05 is 0.05 off
    ("idle_bench.csv", "code 1000 (8): 3.93193 mA"),      # 1000 is 0.06807 off, 1001 at 4.09699 is 0.09699 off
    ("binary_shuffled.txt", "code 0110 (6): 3.98 mA"),    # 0110 is 0.02 off, 0111 at 4.16 is 0.16 off
    ("mixed_codes.txt", "code 1000 (8): 3.92 mA"),        # 1000 is 0.080 off, 1001 at 4.085 is 0.085 off
]


@pytest.mark.parametrize("name, expect", TRIMMED, ids=[case[0] for case in TRIMMED])
def test_trimmed(name, expect):
    result = run(f"{CASES}/{name}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(expect)
    assert result.stderr == ""


def test_standard_input():
    result = run("-", stdin=(ROOT / CASES / "known_answer.txt").read_text())
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("code 1000 (8): 4.05 mA, +1.25 %")


REJECTED = [
    ("reversed.txt", "reversed table"),
    ("non_monotonic.txt", "non-monotonic table: 0100 reads 3.0500 mA"),
    ("out_of_range.txt", "out of trim range: the nearest code 1111 reads 3.7000 mA"),
    ("big_step.txt", "a step is too large"),
]


@pytest.mark.parametrize("name, reason", REJECTED, ids=[case[0] for case in REJECTED])
def test_rejected(name, reason):
    result = run(f"{CASES}/{name}")
    assert result.returncode == 1
    assert result.stderr.startswith(f"{CASES}/{name}: part rejected: ")
    assert reason in result.stderr
    assert result.stdout == ""


# the line is None where the reason belongs to the whole file
UNREADABLE = [
    ("no_such_file.txt", None, "cannot read the log: No such file or directory"),
    ("empty.txt", None, "no readings in the log"),
    ("header_only.csv", None, "no readings in the log"),
    ("garbled_fields.txt", 11, "expected a code and a current, found 3 fields"),
    ("garbled_code.txt", 18, "code '16' is neither 0 to 15 nor four binary digits"),
    ("garbled_current.txt", 11, "current '4.25mA' is not a number"),
    ("duplicate_code.txt", 11, "code 1000 logged twice (first on line 10)"),
    ("missing_code.txt", None, "code 0101: no reading"),
    ("nan_current.txt", 5, "code 0011: garbled current nan mA"),
    ("negative_current.txt", 14, "code 1100: garbled current -1.0 mA"),
    ("stale.txt", 8, "code 0110: 3.45 mA repeats the previous reading exactly, so it is stale"),
]


@pytest.mark.parametrize("name, line, reason", UNREADABLE, ids=[case[0] for case in UNREADABLE])
def test_unreadable(name, line, reason):
    where = f"{CASES}/{name}" if line is None else f"{CASES}/{name}:{line}"
    result = run(f"{CASES}/{name}")
    assert result.returncode == 2
    assert result.stderr.startswith(f"{where}: ")
    assert reason in result.stderr
    assert result.stdout == ""


def test_missing_file_is_missing():
    assert not (ROOT / CASES / "no_such_file.txt").exists()


def test_a_folder_is_unreadable():
    result = run(CASES)
    assert result.returncode == 2
    assert result.stderr.startswith(f"{CASES}: cannot read the log: ")


def test_usage_explains_the_codes():
    result = run("--help")
    assert result.returncode == 0
    assert "1000 is code 8" in result.stdout
    assert "10 is code ten" in result.stdout
