#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  picture of a GDS layout, in the kit's layer colours
# ---------------------------------------------------------------------------
# Usage: python3 layout/plot.py build/gds/vco.gds doc/vco_layout.png
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def plot(gds, png, width=1200, height=1060):
    if not Path(gds).is_file():
        raise SystemExit(f"no layout {gds}: run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    box = view.active_cellview().cell.dbbox()
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__ or "usage: plot.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
