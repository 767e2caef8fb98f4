"""This script generated doc/plots/pad_network.png from build/gds/pad_network.gds.

Run it from the project's root with klayout -zz -r doc/plots/pad_network.py.
"""
import os

import pya

GDS = "build/gds/pad_network.gds"
PNG = "doc/plots/pad_network.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# wells, diffusion, gates, the resistor and the discharge columns and straps
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (30, 0), (67, 0)}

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
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 800, 500)
