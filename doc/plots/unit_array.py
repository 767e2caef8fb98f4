"""This script generated doc/plots/unit_array.png from build/gds/unit_array.gds.

Run it from the project's root with make plots (klayout -zz -r doc/plots/unit_array.py).
"""
import os

import pya

GDS = "build/gds/unit_array.gds"
PNG = "doc/plots/unit_array.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# outlines of the drawn layers, so that the group lines stay readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    properties.dither_pattern = 1
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 800, 800)
