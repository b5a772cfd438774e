import sys

import klayout.lay as lay

# layers drawn, by GDS layer and datatype, with their fill colour
LAYERS = [
    ((64, 20), 0xc8e6c9, "nwell"),
    ((65, 20), 0x2e7d32, "diff"),
    ((66, 20), 0xd32f2f, "poly"),
    ((67, 20), 0x7b1fa2, "li1"),
    ((68, 20), 0x1565c0, "met1"),
    ((69, 20), 0xef6c00, "met2"),
    ((70, 20), 0x00838f, "met3"),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if name == "nwell" else 5
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1800, 420)
