# EXTBlock over every rppd, which Magic leaves out of its GDS
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
psd = pya.Region(top.begin_shapes_rec(layout.layer(14, 0)))
polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = psd.interacting(polyres)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
