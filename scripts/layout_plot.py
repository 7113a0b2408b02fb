# ----------------------------------------------------------------------
# layout_plot.py  PNG of a GDS from KLayout
# ----------------------------------------------------------------------

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer, datatype, colour
layers = [
    (64, 20, 0xd0e8ff),   # nwell
    (65, 20, 0x00aa00),   # diffusion
    (66, 20, 0xcc0000),   # poly
    (67, 20, 0x00cccc),   # local interconnect
    (68, 20, 0x0000ff),   # metal1
    (69, 20, 0xff00ff),   # metal2
    (70, 20, 0x00aa00),   # metal3
    (89, 44, 0x888888),   # MIM
    (71, 20, 0xff8800),   # metal4
    (72, 20, 0xaa0000),   # metal5
]

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer in (71, 72) else 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 1200, 800)
