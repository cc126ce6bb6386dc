#!/usr/bin/env python3
"""Render a drawn cell to a PNG: python3 layout/picture.py build/gds/lna.gds doc/layout_lna.png"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# fill and device markers that hide the wiring at this scale
HIDDEN = {(40, 0), (51, 0), (52, 0), (26, 0), (33, 0), (63, 0), (111, 0), (14, 0), (7, 0), (28, 0)}


def main(gds, png, width=1200, height=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier_levels = 20
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"{png}: {gds} drawn by layout/picture.py")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds OUTPUT.png")
    main(*sys.argv[1:])
