#!/usr/bin/env python3
"""Power-up and power-down stress at the five corners (benches/powerup.sp), outside CI.

    python3 benches/sweeps/powerup.py        # make powerup; after a signoff run of signoff/aucab.toml

Each corner reuses that run's start-up folder: its header, its cells and the code that the product
trim chose there. Prints a table of the peaks against each device's rating.
"""
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import trimmed  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RATING_V = {"cs_vgs": 1.8, "cs_vgd": 1.8, "cs_vds": 1.8, "m1_vgs": 1.8, "m1_vgd": 1.8, "cg_vgd": 5.5, "cg_vds": 10.5}
RUN = ROOT / "build/signoff/aucab/spec/startup"


def corner_run(corner):
    source = RUN / corner
    deck = source / "startup.sp"
    if not deck.exists():
        sys.exit(f"powerup: {deck} is missing; run signoff run signoff/aucab.toml first")
    code = int(re.search(r"trimmed: code ([01]{4})", deck.read_text())[1], 2)
    vdd = trimmed.deck_params(deck.read_text())["vdd"]
    folder = ROOT / "build/powerup" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "powerup.sp"
    path.write_text(trimmed.compose("powerup", source / "header.spice", source / "cells.spice", code, vdd))
    return corner, code, trimmed.printed(trimmed.run_ngspice(path, folder))


def main():
    with ProcessPoolExecutor(len(CORNERS)) as pool:
        results = list(pool.map(corner_run, CORNERS))
    print("| corner | code | " + " | ".join(f"{name} (rating {limit} V)" for name, limit in RATING_V.items()) + " |")
    print("|---|---|" + "---|" * len(RATING_V))
    for corner, code, figures in results:
        cells = []
        for name, limit in RATING_V.items():
            value = figures[f"{name}_peak_v"]
            cells.append(f"**{value:.3f}**" if value > limit else f"{value:.3f}")
        print(f"| {corner} | {code:04b} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
