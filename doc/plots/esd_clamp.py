"""This script generated doc/plots/esd_clamp.png from build/gds/esd_clamp.gds.

Run it from the project's root with klayout -zz -r doc/plots/esd_clamp.py.
"""
import os

import pya

GDS = "build/gds/esd_clamp.gds"
PNG = "doc/plots/esd_clamp.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# outlines of the drawn layers, so that the fingers under the Metal5 straps stay readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (128, 0)}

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
view.save_image(PNG, 800, 560)
