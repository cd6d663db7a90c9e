"""Generates the error amplifier's layout plot in doc/ from the GDS that layout/error_amp.tcl writes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/error_amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/error_amp_layout.png"

# drawing layers and their colours, lowest first
layers = [
    ("nwell", 64, 20, 0xc8c8c8),
    ("diffusion", 65, 20, 0x2e8b57),
    ("tap", 65, 44, 0x2e8b57),
    ("poly", 66, 20, 0xd03030),
    ("metal1", 68, 20, 0x3060e0),
    ("metal2", 69, 20, 0xd040d0),
    ("metal3", 70, 20, 0x30b0b0),
    ("mim", 89, 44, 0xe0a020),
    ("metal4", 71, 20, 0x909030),
]

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
for name, layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if name in ("nwell", "diffusion", "tap") else 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# the image takes the layout's proportions, 1000 pixels on its longer side
box = view.cellview(0).layout().top_cell().dbbox()
scale = 1000 / max(box.width(), box.height())
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
