#!/usr/bin/env python3
"""Layout picture for the datasheet."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
LAYER_PROPERTIES = Path(PDK_ROOT) / PDK / "libs.tech" / "klayout" / "tech" / f"{PDK}.lyp"
WIDTH = 900


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: png.py CELL.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file() or not LAYER_PROPERTIES.is_file():
        sys.exit(f"missing {gds if not gds.is_file() else LAYER_PROPERTIES}")
    print(f"drawing {gds} into {png}", flush=True)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # keep the cell's aspect ratio, with a small margin
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(120, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    main()
