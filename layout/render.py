#!/usr/bin/env python3
"""Render the drawn fold_core to doc/fold_core.png.

usage: $PYTHON_EXE layout/render.py [GDS] [PNG]   (any python3 with the klayout module)
GDS defaults to build/layout/fold_core.gds, which make core-layout writes.
"""
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/fold_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc/fold_core.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 2400
view.save_image(png, width, int(width * box.height() / box.width()) + 80)
