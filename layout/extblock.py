import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock, so one is added over every resistor
# body and its poly heads, grown as Magic's own output rules would.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

grow = round(0.18 / layout.dbu)
join = round(0.155 / layout.dbu)
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (body + poly.interacting(body)).merged().sized(grow)
block = block.sized(join).sized(-join).merged()

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"extblock: {block.count()} shapes added to {path}")
