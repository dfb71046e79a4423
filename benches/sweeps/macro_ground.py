#!/usr/bin/env python3
"""The drawn macro against its ground bond (R25, R27): least K from 0.5 to 20 GHz of the macro bench,
on the macro's own extraction, as the vss inductance goes from 0 to 0.3 nH at each corner.

Each corner's deck comes from one run of the macro bench (signoff sim, into build/macro_ground/CORNER);
the sweep reruns copies of it with only pkg_lvss changed. vss keeps 0.05 ohm and vdd 1 nH and 0.1 ohm.

    python3 benches/sweeps/macro_ground.py [--corners tt,ff_cold]
"""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1].parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import trimmed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STEPS_NH = (0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3)
PACKAGE = re.compile(r"(?m)^\.param pkg_lvss=0\.2n (pkg_rvss=0\.05 pkg_lvdd=1n pkg_rvdd=0\.1)$")


def corner_deck(corner):
    """The macro bench's deck as signoff ran it at this corner."""
    out = ROOT / "build" / "macro_ground" / corner
    done = subprocess.run(["signoff", "sim", "signoff/aucab_macro.toml", "macro", "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    deck = out / "spec" / "macro" / corner / "run.sp"
    if done.returncode not in (0, 1) or not deck.is_file():
        sys.exit(f"macro_ground: the macro bench did not run at {corner}:\n{done.stdout}{done.stderr}")
    # the copies run in folders of their own, so the deck's relative include is made absolute
    text, count = re.subn(r"(?m)^\.include cells\.spice$", f'.include "{deck.parent / "cells.spice"}"', deck.read_text())
    if count != 1:
        sys.exit("macro_ground: the deck does not include its cells as this sweep expects")
    return text


def k_at(corner, text, step_nh):
    folder = ROOT / "build" / "macro_ground" / corner / f"l{step_nh:g}"
    folder.mkdir(parents=True, exist_ok=True)
    if len(PACKAGE.findall(text)) != 1:
        sys.exit("macro_ground: the deck's package line is not the one this sweep edits")
    deck = folder / "macro.sp"
    deck.write_text(PACKAGE.sub(rf".param pkg_lvss={step_nh:g}n \1", text))
    return trimmed.printed(trimmed.run_ngspice(deck, folder))["k_min"]


def sweep(corner):
    text = corner_deck(corner)
    return corner, [k_at(corner, text, step) for step in STEPS_NH]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    corners = parser.parse_args().corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        rows = dict(pool.map(sweep, corners))
    print("| corner | " + " | ".join(f"{step:g} nH" for step in STEPS_NH) + " |")
    print("|---|" + "---|" * len(STEPS_NH))
    for corner in corners:
        print(f"| {corner} | " + " | ".join(f"{k:.3f}" for k in rows[corner]) + " |")
    stable = [step for i, step in enumerate(STEPS_NH) if all(rows[corner][i] > 1 for corner in corners)]
    largest = max((step for step in stable if all(s in stable for s in STEPS_NH if s <= step)), default=None)
    print(f"largest vss inductance with K above 1 at every corner swept: {largest} nH")


if __name__ == "__main__":
    main()
