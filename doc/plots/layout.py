"""This script generated doc/plots/CELL.png from build/gds/CELL.gds for each drawn block.

Run it from the project's root with make plots (klayout -zz -rd cell=CELL -r doc/plots/layout.py).
"""
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers drawn as outlines, so that fingers and group lines stay readable; image size; labels
VIEWS = {
    "unit_array": ({(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0)}, (800, 800), False),
    "pad_network": ({(31, 0), (1, 0), (5, 0), (128, 0), (30, 0), (67, 0)}, (800, 500), True),
    "esd_clamp": ({(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (128, 0)}, (800, 560), True),
    "cascode_switches": ({(1, 0), (5, 0), (10, 0), (30, 0), (31, 0)}, (1000, 240), False),
    "level_shifter": ({(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (44, 0)}, (400, 600), True),
    "dvdd_detector": ({(1, 0), (5, 0), (8, 0), (10, 0), (31, 0)}, (800, 120), True),
    "bias_mirror": ({(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (128, 0)}, (720, 800), True),
}

shown, (width, height), labels = VIEWS[cell]  # noqa: F821, cell comes from klayout -rd
view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", True)  # noqa: F821
view.load_layer_props(LAYERS)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    properties.dither_pattern = 1
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if labels else "false")
view.zoom_fit()
view.save_image(f"doc/plots/{cell}.png", width, height)  # noqa: F821
