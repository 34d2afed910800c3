import pya

# Run as: klayout -zz -r layout/csa_png.py -rd gds=build/gds/csa.gds -rd png=doc/csa_layout.png
COLOURS = {
    (64, 20): 0xc8c8ff, (65, 20): 0x40a040, (65, 44): 0x907040, (66, 20): 0xd03030,
    (67, 20): 0xa060c0, (68, 20): 0x3070e0, (69, 20): 0xe0a020, (70, 20): 0x20b0b0,
    (89, 44): 0xe05090, (71, 20): 0x707070,
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for layer in list(view.each_layer()):
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in COLOURS
    if key in COLOURS:
        layer.fill_color = COLOURS[key]
        layer.frame_color = COLOURS[key]
        layer.dither_pattern = 5 if key in ((64, 20), (71, 20), (70, 20)) else 1
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 420)
