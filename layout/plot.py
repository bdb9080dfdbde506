#!/usr/bin/env python3
# ==============================================================================
# plot.py  picture of the comparator layout
# ==============================================================================
"""Draws build/gds/comparator.gds with the kit's layer colours.

    python3 layout/plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/comparator_layout.png"
WIDTH = 900

# The kit's layer properties give the usual colours and hide the marker layers.
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

if not Path(GDS).is_file():
    sys.exit(f"{GDS}: no layout, run make gds first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
