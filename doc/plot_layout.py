import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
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

view.zoom_fit()
layout = view.cellview(0).layout()
box = layout.top_cell().bbox()
# Tall cells are drawn narrower, so that every picture stays small.
width = min(1600, int(820 * box.width() / box.height()))
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
