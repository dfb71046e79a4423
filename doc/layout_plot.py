#!/usr/bin/env python3
"""Draws layout.png (into doc/, or the folder given): the macro aucab as `make layout` writes it, its
five leaves placed and wired."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(out):
    gds = ROOT / "build" / "layout" / "aucab.gds"
    if not gds.is_file():
        sys.exit(f"layout_plot: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "layout.png"), 1200, 760)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG (default doc/)")
    out = parser.parse_args().out
    out.mkdir(parents=True, exist_ok=True)
    main(out)
