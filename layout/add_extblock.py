# EXTBlock over rppd

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d and EXTB.b, in um
ENCLOSURE = 0.18
SPACE = 0.31


def fail(path, text):
    print("add_extblock: %s FAIL: %s" % (path, text), flush=True)
    sys.exit(1)


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main():
    path = globals().get("gds")
    if not path:
        fail("(none)", "no GDS given; run klayout -b -r layout/add_extblock.py -rd gds=FILE")
    if not os.path.isfile(path):
        fail(path, "no such file")
    if os.path.getsize(path) == 0:
        fail(path, "empty file")

    # read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(path, "unreadable: %s" % error)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(path, "%d top cells, expected one" % len(tops))
    top = tops[0]
    dbu = layout.dbu

    # find the rppd bodies: PolyRes under pSD and SalBlock, without the nSD of rhigh
    bodies = shapes(layout, top, POLYRES) & shapes(layout, top, PSD) & shapes(layout, top, SALBLOCK)
    bodies = bodies.merged().not_interacting(shapes(layout, top, NSD))
    if bodies.is_empty():
        print("add_extblock: %s: no rppd, unchanged" % path, flush=True)
        return

    # cover each resistor's whole poly, heads included, and close gaps narrower than EXTB.b
    poly = (shapes(layout, top, GATPOLY) + shapes(layout, top, POLYRES)).merged()
    resistors = poly.interacting(bodies)
    block = resistors.sized(int(round(ENCLOSURE / dbu))).merged()
    gaps = block.space_check(int(round(SPACE / dbu)), False, db.Region.Projection).polygons()
    block = (block + gaps).merged()

    existing = shapes(layout, top, EXTBLOCK)
    if (block - existing).is_empty():
        print("add_extblock: %s: %d rppd bodies already covered, unchanged" % (path, bodies.count()), flush=True)
        return

    # write the layer into the top cell, then replace the file
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    partial = path + ".partial"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(partial, options)
        os.replace(partial, path)
    except Exception as error:
        fail(path, "could not write: %s" % error)
    print("add_extblock: %s: EXTBlock over %d rppd bodies (%d polygons)" % (path, bodies.count(), block.count()), flush=True)


main()
