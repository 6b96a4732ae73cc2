"""Render the drawn armox_front core to a small PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/armox_front.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/armox_front.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 560

# layers drawn, bottom first: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0xC8C8A0),  # nwell
    (65, 20, 0x40A040),  # diff
    (66, 20, 0xD04040),  # poly
    (67, 20, 0x9060C0),  # li
    (68, 20, 0x4060E0),  # met1
    (69, 20, 0xE080E0),  # met2
    (70, 20, 0x40C0C0),  # met3
    (89, 44, 0xF0A000),  # capm
    (71, 20, 0x80C040),  # met4
    (72, 20, 0xC0C0C0),  # met5
]

print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if layer in (70, 89) else 2
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height} px)")
