# This is a deliberate test bug, planted by signoff in a copy of the project and never run on
# the product: it deletes the tap diffusion of the rbb_rectifier cell's guard ring, and the
# contacts on it, from the built build/gds/sky130/rbb_rectifier.gds. The ring's li and metal1 stay.
# The layout invariant check (make check-layout) must then refuse that GDS.

import sys

import klayout.db as db

path = "build/gds/sky130/rbb_rectifier.gds"
layout = db.Layout()
layout.read(path)
cell = layout.cell("rbb_rectifier")
tap = layout.find_layer(65, 44)
licon = layout.find_layer(66, 44)
if cell is None or tap is None or licon is None:
    print("guard_ring_removed: %s holds no rbb_rectifier cell with tap and contacts" % path)
    sys.exit(1)

# find the ring among the cell's own tap shapes
shapes = db.Region(cell.shapes(tap))
shapes.min_coherence = True
ring = db.Region([polygon for polygon in shapes.merged().each() if polygon.holes() > 0])
if ring.is_empty():
    print("guard_ring_removed: the rbb_rectifier cell in %s has no closed tap ring" % path)
    sys.exit(1)

# delete its diffusion and contacts
removed = 0
for index in (tap, licon):
    doomed = [shape for shape in cell.shapes(index).each() if db.Region(shape.polygon).interacting(ring).count()]
    for shape in doomed:
        cell.shapes(index).erase(shape)
    removed += len(doomed)
layout.write(path)
print("guard_ring_removed: %d ring shapes deleted from rbb_rectifier in %s" % (removed, path))
