"""Generates doc/dtc_layout.png: the drawn DTC from the GDS that make layout builds, in the kit's layer colours
(klayout -zz -r doc/plot_layout.py)."""

import os

import pya

GDS = "build/gds/dtc.gds"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/dtc_layout.png", 1100, 1060)
