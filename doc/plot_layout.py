import json
import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LONG_SIDE_PX = 1800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Fill and implant layers hide the devices, so only drawn layers are shown.
shown = {1, 5, 6, 8, 10, 19, 29, 30, 31, 36, 49, 50, 125, 126}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.source_layer in shown and node.source_datatype in (0, 2)
    view.set_layer_properties(iterator, node)
    iterator.next()

# The picture is the cell's box exactly, so that labels can be placed in microns.
layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
scale = LONG_SIDE_PX / max(box.width(), box.height())
width = int(round(box.width() * scale))
height = int(round(box.height() * scale))
view.zoom_box(box)
view.save_image(png, width, height)
with open(os.path.splitext(png)[0] + ".json", "w") as handle:
    json.dump({"cell": layout.top_cell().name, "box_um": [box.left, box.bottom, box.right, box.top]}, handle)
