#!/usr/bin/env python3
"""Draws doc/layout.png, the three drawn leaves side by side, from the GDS that `make layout` writes."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pa_stage", "adaptive_bias", "replica_mirror")
GAP_UM = 10.0


def main():
    layout = db.Layout()
    top = layout.create_cell("aucab_core_plot")
    x_um = 0.0
    for name in CELLS:
        gds = ROOT / "build" / "layout" / f"{name}.gds"
        if not gds.is_file():
            sys.exit(f"layout_plot: {gds} is missing; run make layout")
        layout.read(str(gds))
        cell = layout.cell(name)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x_um - box.left, -box.bottom)))
        x_um += box.width() + GAP_UM
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "layout.png"), 1200, 500)


if __name__ == "__main__":
    main()
