# Test layouts for the EXTBlock fix-up

import os

import klayout.db as db

out = globals().get("out") or "build/tests/add_extblock"

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def rect(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


# One rppd of width 0.5 um and body length 2 um at x, as Magic writes it: GatPoly heads,
# PolyRes over the body, pSD and SalBlock round it, no EXTBlock.
def rppd(layout, cell, x, nsd=False, salblock=True):
    rect(layout, cell, GATPOLY, x, -1.4, x + 0.5, -1.0)
    rect(layout, cell, GATPOLY, x, 1.0, x + 0.5, 1.4)
    rect(layout, cell, POLYRES, x, -1.0, x + 0.5, 1.0)
    rect(layout, cell, PSD, x - 0.18, -1.58, x + 0.68, 1.58)
    if salblock:
        rect(layout, cell, SALBLOCK, x - 0.2, -1.2, x + 0.7, 1.2)
    if nsd:
        rect(layout, cell, NSD, x - 0.18, -1.58, x + 0.68, 1.58)


def nfet(layout, cell, x):
    rect(layout, cell, ACTIV, x, -0.5, x + 1.0, 0.5)
    rect(layout, cell, GATPOLY, x + 0.4, -0.7, x + 0.6, 0.7)


def write(name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    draw(layout, top)
    layout.write(os.path.join(out, name + ".gds"))
    print("extblock_cases: wrote %s.gds" % name)


# rppd in a subcell placed twice, 0.5 um apart, so that their EXTBlocks must merge
def placed_pair(layout, top):
    unit = layout.create_cell("rppd_unit")
    rppd(layout, unit, 0.0)
    for x in (0.0, 1.0):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0.0))))


os.makedirs(out, exist_ok=True)
write("one_rppd", lambda layout, top: rppd(layout, top, 0.0))
write("rppd_and_nfet", lambda layout, top: (rppd(layout, top, 0.0), nfet(layout, top, 3.0)))
write("placed_pair", placed_pair)
# EXTBlocks 0.305 um apart must merge (EXTB.b), 0.31 um apart stay two
write("gap_0p305", lambda layout, top: (rppd(layout, top, 0.0), rppd(layout, top, 0.5 + 0.36 + 0.305)))
write("gap_0p31", lambda layout, top: (rppd(layout, top, 0.0), rppd(layout, top, 0.5 + 0.36 + 0.31)))
write("nfet_only", lambda layout, top: nfet(layout, top, 0.0))
write("rhigh_only", lambda layout, top: rppd(layout, top, 0.0, nsd=True))
write("rsil_only", lambda layout, top: rppd(layout, top, 0.0, salblock=False))
write("two_tops", lambda layout, top: (rppd(layout, top, 0.0), rppd(layout, layout.create_cell("other"), 0.0)))
