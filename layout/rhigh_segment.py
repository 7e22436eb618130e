import os

import pya

width = float(w)
length = float(l)
source = pya.Layout()
source.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
kit = source.cell("rhigh")

# The kit's cell has its body at x 0 to 0.5 um and y 0 to 0.96 um, so every
# edge past the body's middle moves out by the difference.
grow_x = width - 0.5
grow_y = length - 0.96


def stretch(value, middle, grow):
    return value + grow if value > middle else value


layout = pya.Layout()
layout.dbu = source.dbu
cell = layout.create_cell(name)
for index in source.layer_indexes():
    info = source.get_info(index)
    target = layout.layer(info)
    for shape in kit.shapes(index).each():
        if shape.is_text():
            continue
        box = shape.dbbox()
        cell.shapes(target).insert(pya.DBox(
            stretch(box.left, 0.25, grow_x), stretch(box.bottom, 0.48, grow_y),
            stretch(box.right, 0.25, grow_x), stretch(box.top, 0.48, grow_y)))
layout.write(gds)
