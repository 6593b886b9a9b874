import os

import pya

HEIGHT = 1000
HIDDEN = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (235, 4)}

view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()

# implants and cuts only clutter a picture this small
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
width = int(HEIGHT * box.width() / box.height())
view.zoom_box(box.enlarged(1, 1))
view.save_image(png, width, HEIGHT)
