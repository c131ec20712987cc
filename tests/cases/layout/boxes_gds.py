# writes a small GDS for the tests of the XOR script:
#   klayout -b -r tests/cases/layout/boxes_gds.py -rd out=FILE -rd boxes="layer,x0,y0,x1,y1;..."
import pya

layout = pya.Layout()
layout.dbu = 0.005
top = layout.create_cell("top")
for text in boxes.split(";"):  # noqa: F821, set by klayout -rd
    layer, x0, y0, x1, y1 = (int(word) for word in text.split(","))
    top.shapes(layout.layer(layer, 20)).insert(pya.Box(x0, y0, x1, y1))
layout.write(out)  # noqa: F821, set by klayout -rd
