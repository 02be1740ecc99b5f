# Layout picture

import pya

# layers shown, bottom up, with their colours
SHOWN = [
    (31, 0xd8d8d8), (1, 0x20a020), (5, 0xd02020), (128, 0x802020), (8, 0x2060ff), (10, 0xa040e0),
    (30, 0x00a0a0), (50, 0xe08000), (67, 0x806000), (36, 0x303030), (126, 0xff60a0),
]

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.max_hier()
view.clear_layers()
for number, colour in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/0"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Redraw before saving; a batch view otherwise saves a partly drawn image.
view.update_content()
print(f"render: writing {png}")
view.save_image(png, 1100, 740)
