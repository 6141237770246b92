# EXTBlock of a test layout, for tests/test_add_extblock.sh

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
found = db.Region()
index = layout.find_layer(111, 0)
if index is not None:
    found = db.Region(top.begin_shapes_rec(index)).merged()
activ = db.Region()
index = layout.find_layer(1, 0)
if index is not None:
    activ = db.Region(top.begin_shapes_rec(index))
box = "none"
if not found.is_empty():
    b = found.bbox().to_dtype(layout.dbu)
    box = "%.3f,%.3f,%.3f,%.3f" % (b.left, b.bottom, b.right, b.top)
print("extblock count=%d box=%s on_activ=%d" % (found.count(), box, (found & activ).count()))
