# Test layouts for the layout invariant check

import os

import klayout.db as db

out = globals().get("out") or "build/tests/layout_invariants"

TAP = (65, 44)
DIFF = (65, 20)
NWELL = (64, 20)
NSDM = (93, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA = (68, 44)
M2 = (69, 20)
RING_W = 0.53


def rect(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(parent, child, x, y, name=None):
    inst = parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    if name:
        inst.set_property(61, name)
    return inst


# Draw a tap ring outside the box like prim::guard_ring, optionally cut or with abutting sides
def ring(layout, cell, x1, y1, x2, y2, gap=0.0, abut=False, metal=False):
    w = RING_W
    ox1, oy1, ox2, oy2 = x1 - w, y1 - w, x2 + w, y2 + w
    sides = [(ox1, oy1, ox2, y1)]
    if gap > 0:
        middle = (x1 + x2) / 2
        sides += [(ox1, y2, middle - gap / 2, oy2), (middle + gap / 2, y2, ox2, oy2)]
    else:
        sides.append((ox1, y2, ox2, oy2))
    if abut:
        sides += [(ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    else:
        sides += [(ox1, oy1, x1, oy2), (x2, oy1, ox2, oy2)]
    for side in sides:
        rect(layout, cell, TAP, *side)
        if metal:
            for layer in (LI, M1):
                rect(layout, cell, layer, *side)
    if metal:
        # tie each side's tap to its metal1 with one contact stack
        for sx1, sy1, sx2, sy2 in sides:
            cx, cy = (sx1 + sx2) / 2, (sy1 + sy2) / 2
            for layer in (LICON, MCON):
                rect(layout, cell, layer, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    return ox1, oy1, ox2, oy2


# Rectifier: three PMOS in one N-well with an N-tap stripe, in a substrate ring
def rectifier(layout, name="rbb_rectifier", ring_kind="closed", ntap="n", outside=False):
    pmos = layout.cell("pmos_unit") or layout.create_cell("pmos_unit")
    if pmos.is_empty():
        rect(layout, pmos, DIFF, 0, 0, 2, 1)
        rect(layout, pmos, POLY, 0.9, -0.3, 1.1, 1.3)
        rect(layout, pmos, NWELL, -0.2, -0.2, 2.2, 1.2)
    cell = layout.create_cell(name)
    for x in (0, 3, 6):
        place(cell, pmos, x, 0)
    if outside:
        place(cell, pmos, 12, 0)
    rect(layout, cell, NWELL, -0.5, -2, 8.5, 1.5)
    if ntap:
        rect(layout, cell, TAP, 0, -1.6, 8, -1.07)
        if ntap == "n":
            rect(layout, cell, NSDM, -0.13, -1.73, 8.13, -0.94)
    if ring_kind == "closed":
        ring(layout, cell, -1, -2.5, 9, 2)
    elif ring_kind == "abut":
        ring(layout, cell, -1, -2.5, 9, 2, abut=True)
    elif ring_kind == "open":
        ring(layout, cell, -1, -2.5, 9, 2, gap=1.0)
    elif ring_kind == "gap":
        ring(layout, cell, -1, -2.5, 9, 2, gap=0.005)
    return cell


# Resistor unit: a poly body under the resistor marker, contacts, li and metal1 at both ends
def resistor(layout):
    unit = layout.cell("res_unit")
    if unit:
        return unit
    unit = layout.create_cell("res_unit")
    rect(layout, unit, POLY, -0.35, -5, 0.35, 5)
    rect(layout, unit, POLYRES, -0.35, -4, 0.35, 4)
    for y in (4.5, -4.5):
        for layer in (LICON, MCON):
            rect(layout, unit, layer, -0.085, y - 0.085, 0.085, y + 0.085)
        for layer in (LI, M1):
            rect(layout, unit, layer, -0.3, y - 0.4, 0.3, y + 0.4)
    return unit


# Divider: a row of units in a ring, each dummy with both ends on the ring through metal2
def divider(layout, name, slots, reverse=False, loose=None):
    unit = resistor(layout)
    cell = layout.create_cell(name)
    pitch = 1.5
    x2 = (len(slots) - 1) * pitch + 1
    ox1, oy1, ox2, oy2 = ring(layout, cell, -1, -7, x2, 7, metal=True)
    order = list(enumerate(slots))
    if reverse:
        order.reverse()
    for i, slot in order:
        x = i * pitch
        place(cell, unit, x, 0, slot)
        for y, edge in ((4.5, 7 + RING_W / 2), (-4.5, -7 - RING_W / 2)):
            rect(layout, cell, VIA, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
            if slot.startswith("dummy") and (i, y > 0) != loose:
                rect(layout, cell, M2, x - 0.16, y, x + 0.16, edge)
                rect(layout, cell, VIA, x - 0.13, edge - 0.13, x + 0.13, edge + 0.13)
            else:
                # a node riser crosses the ring on metal2 without a via
                reach = oy2 + 0.6 if y > 0 else oy1 - 0.6
                rect(layout, cell, M2, x - 0.16, y, x + 0.16, reach)
    return cell


# NMOS unit: one finger with a contacted gate pad and both diffusion ends contacted
def nmos(layout):
    unit = layout.cell("nmos_unit")
    if unit:
        return unit
    unit = layout.create_cell("nmos_unit")
    rect(layout, unit, DIFF, -0.6, -0.5, 0.6, 0.5)
    rect(layout, unit, POLY, -0.1, -0.8, 0.1, 1.2)
    rect(layout, unit, POLY, -0.25, 0.9, 0.25, 1.4)
    for x, y in ((-0.365, 0), (0.365, 0), (0, 1.15)):
        for layer in (LICON, MCON):
            rect(layout, unit, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for layer in (LI, M1):
            rect(layout, unit, layer, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    return unit


# Pair: units in a row in a ring, each dummy shorted on a metal1 plate to the ring's side
def pair(layout, name, roles):
    unit = nmos(layout)
    cell = layout.create_cell(name)
    pitch = 2.0
    x0 = -pitch * (len(roles) - 1) / 2
    ox1, oy1, ox2, oy2 = ring(layout, cell, x0 - 1, -1.5, -x0 + 1, 2, metal=True)
    for i, role in enumerate(roles):
        x = x0 + i * pitch
        place(cell, unit, x, 0, "X%s%d" % (role, i + 1))
        if role == "D":
            rect(layout, cell, M1, x - 0.5, -0.2, x + 0.5, 1.35)
            side = ox1 + RING_W / 2 if i == 0 else ox2 - RING_W / 2
            rect(layout, cell, M1, side, 0.5, x, 0.9)
    return cell


def write(layout, case, gds):
    folder = os.path.join(out, case)
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, gds))
    print("wrote %s/%s" % (folder, gds))


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


SLOTS = ["dummy1", "A1", "A2", "A3", "dummy5"]

# rectifier rings and wells
for case, kwargs in (("ring_closed", {}), ("ring_sides_abutting", {"ring_kind": "abut"}),
                     ("ring_open", {"ring_kind": "open"}), ("ring_gap_one_grid_step", {"ring_kind": "gap"}),
                     ("ring_device_outside", {"outside": True}), ("well_with_tap", {}),
                     ("well_without_tap", {"ntap": None}), ("well_ptap_only", {"ntap": "p"}),
                     ("rectifier_renamed", {"name": "rbb_rect"})):
    layout = new()
    rectifier(layout, **kwargs)
    write(layout, case, "rbb_rectifier.gds")

# the pump's two rectifiers
for case, ringed, count in (("pump_ring_each", "closed", 2), ("pump_outer_ring_only", None, 2),
                            ("pump_one_rectifier", "closed", 1)):
    layout = new()
    cell = rectifier(layout, ring_kind=ringed)
    top = layout.create_cell("rbb_pump")
    for i in range(count):
        place(top, cell, 0, 8 * i, "XR%d" % (i + 1))
    if not ringed:
        ring(layout, top, -2, -4, 10, 12)
    write(layout, case, "rbb_pump.gds")

# dividers
for case, slots, reverse, loose in (("divider_complete", SLOTS, False, None),
                                    ("divider_no_left_dummy", SLOTS[1:], False, None),
                                    ("divider_no_left_dummy_reversed", SLOTS[1:], True, None),
                                    ("divider_no_right_dummy", SLOTS[:-1], False, None),
                                    ("divider_no_right_dummy_reversed", SLOTS[:-1], True, None),
                                    ("divider_dummy_end_loose", SLOTS, False, (0, True))):
    layout = new()
    top = layout.create_cell("rbb_divider")
    place(top, divider(layout, "divider_rbb_divider", slots, reverse, loose), 0, 0)
    write(layout, case, "rbb_divider.gds")

# pairs, in the comparator with its divider
for case, latch in (("pair_complete", "DABBAD"), ("pair_no_end_dummy", "DABBA")):
    layout = new()
    top = layout.create_cell("rbb_comparator")
    place(top, divider(layout, "divider_rbb_comparator", SLOTS), 0, 0)
    place(top, pair(layout, "pair_cc_preamp", "DABBAD"), 4, 12)
    place(top, pair(layout, "pair_cc_latch", latch), 4, 18)
    write(layout, case, "rbb_comparator.gds")

# a GDS that the check's table does not name
layout = new()
rectifier(layout)
write(layout, "gds_unknown_name", "rbb_other.gds")
