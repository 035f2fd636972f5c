#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py: PNG of a layout with the kit's colours
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
WIDTH = 900

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
