import sys

import klayout.db as db
import klayout.lay as lay

# python render.py [SOURCE [TARGET]]; the core's by default
SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kisal_core.gds"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "doc/kisal_core_layout.png"
WIDTH = 1200

# LAYERS, drawn bottom up
STYLE = [
    ("64/20", 0x80c080, 3, "nwell"),
    ("65/20", 0x40a040, 1, "diff"),
    ("65/44", 0x80a0ff, 1, "tap"),
    ("66/20", 0xd04040, 1, "poly"),
    ("86/20", 0xe0a000, 3, "rpm"),
    ("67/20", 0xa060c0, 1, "li"),
    ("68/20", 0x4060ff, 1, "met1"),
    ("69/20", 0xd0a0ff, 1, "met2"),
    ("70/20", 0x30c0c0, 1, "met3"),
    ("89/44", 0xff8080, 3, "capm"),
    ("71/20", 0xc08040, 2, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
view.load_layout(SOURCE, False)
view.clear_layers()
for source, colour, pattern, name in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
labels = lay.LayerPropertiesNode()
labels.source = "68/5"
labels.frame_color = 0x000000
view.insert_layer(view.end_layers(), labels)

view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(TARGET, WIDTH, height, 1, 1, 0, box, False)
