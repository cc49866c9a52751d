# Adds EXTBlock (111/0) over every rppd body in a GDS that Magic wrote, in place
#
# Magic's cifout leaves that layer out for rppd. We draw it as the resistor's poly and body grown by
# 0.18 um, the enclosure that the kit's own rppd cells use.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(marker) + marker).merged().sized(180).merged()

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {block.count()} resistors")
