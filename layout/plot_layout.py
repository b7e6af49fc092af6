# Generator of doc/img/tia_core_layout.png, a generated picture of the built
# GDS (make layout-png). Run by klayout -zz with -rd gds=... -rd png=...
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 900)
