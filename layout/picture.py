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
width = 1200
height = max(200, int(width * box.height() / box.width()))
view.save_image(target, width, height)
