"""The finger merge of an extracted netlist (benches/merged.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import merged  # noqa: E402

FINGERS = """* cell, extracted
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=1.02022k w=3 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=3 l=0.15
.ends
"""


def test_suffixed_numbers_are_read():
    assert merged.value("1.02022k") == pytest.approx(1020.22)
    assert merged.value("2.5u") == pytest.approx(2.5e-6)
    assert merged.value("3") == 3.0
    with pytest.raises(SystemExit):
        merged.value("1.0x")


def test_parallel_fingers_merge_into_one_device():
    out = merged.merge(FINGERS)
    devices = [line for line in out.split("\n") if line.startswith("X")]
    assert len(devices) == 1
    words = dict(word.split("=") for word in devices[0].split()[6:])
    assert float(words["w"]) == pytest.approx(6.0)
    assert int(words["nf"]) == 2
    assert float(words["ps"]) == pytest.approx(1020.22 + 3.4)
