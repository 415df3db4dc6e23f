"""Renders a small PNG of a GDS with the kit's layer colours: picture.py IN.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
# The longer side takes 1200 pixels, so that a tall cell stays a small file.
scale = 1200 / max(box.width(), box.height())
width = max(200, int(scale * box.width()))
height = max(200, int(scale * box.height()))
view.save_image(target, width, height)
