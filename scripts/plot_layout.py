import os

import pya

# layers drawn, bottom up; the rest (text, markers, implants) stay hidden to keep the picture readable
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)]

width = int(globals().get("width", "1400"))
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(out, width, height)
