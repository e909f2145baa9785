import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.array_check import extract_segments  # noqa: E402

# LAYERS SHOWN, LOWEST FIRST
STYLE = [
    ((65, 20), 0x40a040, 5),   # diffusion
    ((65, 44), 0x80c080, 0),   # taps
    ((66, 20), 0xd04040, 9),   # poly
    ((68, 20), 0x3050d0, 1),   # metal1
    ((69, 20), 0xc09000, 3),   # metal2
    ((70, 20), 0xd0c0f0, 1),   # metal3
    ((1000, 0), 0x000000, 0),  # cell numbers
]

# gds and png come from klayout's -rd options (make layout-plot)
layout_path = gds  # noqa: F821
picture_path = png  # noqa: F821

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "3")
view.load_layout(layout_path, False)
view.max_hier()

# CELL NUMBERS OVER THE SEGMENTS
layout = view.cellview(0).layout()
numbers = layout.layer(1000, 0)
top = layout.top_cell()
for segment in extract_segments(layout_path):
    label = "-" if segment.cell is None else str(segment.cell)
    top.shapes(numbers).insert(pya.DText(label, pya.DTrans(pya.DVector(segment.x, segment.y))))
view.add_missing_layers()

shown = {layer: (colour, pattern) for layer, colour, pattern in STYLE}
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    layer = (properties.source_layer, properties.source_datatype)
    properties.visible = layer in shown
    if layer in shown:
        colour, pattern = shown[layer]
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
    view.set_layer_properties(entry, properties)
    entry.next()

view.zoom_fit()
view.save_image(picture_path, 1200, 300)
