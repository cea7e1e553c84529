# Layout figure from a GDS
#
# Run by klayout -zz with -rd gds=... -rd png=... and optionally -rd width=...; the names arrive as globals.

import pya

width_px = int(globals().get("width", 1200))

print(f"plot: reading {gds}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()

# metal and MIM layers only, which show the floorplan best
shown = {
    (64, 20): ("#a0a0ff", 2),   # nwell
    (65, 20): ("#40c040", 1),   # diffusion
    (66, 20): ("#d02020", 1),   # poly
    (67, 20): ("#a060d0", 1),   # li
    (68, 20): ("#3050ff", 5),   # metal1
    (69, 20): ("#ff6020", 9),   # metal2
    (70, 20): ("#20a0a0", 10),  # metal3
    (71, 20): ("#c0a000", 11),  # metal4
    (89, 44): ("#808080", 3),   # capm
}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    if key in shown:
        colour, pattern = shown[key]
        properties.visible = True
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = pattern
    else:
        properties.visible = False
    view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height_px = int(width_px * box.height() / box.width())
view.resize(width_px, height_px)
view.zoom_box(box)
view.save_image(png, width_px, height_px)
print(f"plot: wrote {png} ({width_px} x {height_px} px)")
