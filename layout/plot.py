# ============================================================================
# plot.py: generates doc/plots/ota_core_layout.png from the drawn core
# ============================================================================

import pya

# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG

WIDTH = 900
LAYERS = [
    # layer    colour     dither  label
    ("64/20",  0xb0b0ff,  2,      "nwell"),
    ("75/20",  0xffd080,  2,      "hvi"),
    ("65/20",  0x20a020,  0,      "diff"),
    ("65/44",  0x808000,  0,      "tap"),
    ("66/20",  0xd02020,  0,      "poly"),
    ("68/20",  0x2060ff,  5,      "met1"),
    ("69/20",  0xe040e0,  5,      "met2"),
    ("70/20",  0x00c0c0,  9,      "met3"),
    ("89/44",  0x806040,  3,      "capm"),
    ("71/20",  0x909090,  9,      "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for source, colour, dither, name in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = source
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.cellview(0).cell.bbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"plot.py: {png}, {WIDTH} x {height} px")
