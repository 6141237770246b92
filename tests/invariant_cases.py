# Test layouts for the layout invariant check

import os

import klayout.db as db

out = globals().get("out") or "build/tests/layout_invariants"
built = globals().get("built") or "build/gds"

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

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL_SG13G2 = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
GRID = 0.005


def rect(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(parent, child, x, y, name=None):
    inst = parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    if name:
        inst.set_property(61, name)
    return inst


# Draw an N-tap or a substrate tie: SKY130's tap layer under its implant, or SG13G2's Activ
def tap(layout, cell, kit, kind, x1, y1, x2, y2, implant=0.13):
    if kit == "sky130":
        rect(layout, cell, TAP, x1, y1, x2, y2)
        if kind == "n":
            rect(layout, cell, NSDM, x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    else:
        rect(layout, cell, ACTIV, x1, y1, x2, y2)
        if kind == "p":
            rect(layout, cell, PSD, x1 - implant, y1 - implant, x2 + implant, y2 + implant)


# Draw one contact stack from a tap up to metal1, with li and metal1 pads over it
def contact(layout, cell, kit, x, y):
    if kit == "sky130":
        for layer in (LICON, MCON):
            rect(layout, cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for layer in (LI, M1):
            rect(layout, cell, layer, x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    else:
        rect(layout, cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect(layout, cell, METAL1, x - 0.14, y - 0.14, x + 0.14, y + 0.14)


# Draw a tap ring outside the box like prim::guard_ring, optionally cut or with abutting sides.
# Each side gets li and metal1 and one contact stack in its middle, unless the contact centres
# are given.
def ring(layout, cell, x1, y1, x2, y2, gap=0.0, abut=False, kit="sky130", kind="p", implant=0.13, contacts=None):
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
        tap(layout, cell, kit, kind, *side, implant=implant)
        for layer in ((LI, M1) if kit == "sky130" else (METAL1,)):
            rect(layout, cell, layer, *side)
    if contacts is None:
        contacts = [((sx1 + sx2) / 2, (sy1 + sy2) / 2) for sx1, sy1, sx2, sy2 in sides]
    for x, y in contacts:
        contact(layout, cell, kit, x, y)
    return ox1, oy1, ox2, oy2


# Rectifier: three PMOS in one N-well with an N-tap stripe, in a substrate ring
def rectifier(layout, name="rbb_rectifier", ring_kind="closed", ntap="n", outside=False, kit="sky130",
              ring_tap="p", ring_implant=0.13, ring_poly=None, ntap_past=None, butted=False,
              ntap_contact=True, ring_contacts=None):
    poly, nwell = (POLY, NWELL) if kit == "sky130" else (GATPOLY, NWELL_SG13G2)
    pmos = layout.cell("pmos_unit") or layout.create_cell("pmos_unit")
    if pmos.is_empty():
        if kit == "sky130":
            rect(layout, pmos, DIFF, 0, 0, 2, 1)
        else:
            rect(layout, pmos, ACTIV, 0, 0, 2, 1)
            rect(layout, pmos, PSD, -0.1, -0.1, 2.1, 1.1)
        rect(layout, pmos, poly, 0.9, -0.3, 1.1, 1.3)
        rect(layout, pmos, nwell, -0.2, -0.2, 2.2, 1.2)
    cell = layout.create_cell(name)
    for x in (0, 3, 6):
        place(cell, pmos, x, 0)
    if outside:
        place(cell, pmos, 12, 0)
    rect(layout, cell, nwell, -0.5, -2, 8.5, 1.5)
    if ntap:
        tap(layout, cell, kit, ntap, 0, -1.6, 8, -1.07)
        if ntap_contact:
            contact(layout, cell, kit, 4, -1.335)
        if ntap_past is not None:
            rect(layout, cell, ACTIV, 8, -1.6, 8.5 + ntap_past, -1.07)
    if butted:
        # butt an N-tap onto the left PMOS, one Activ shape cut by the edge of its pSD
        rect(layout, cell, ACTIV, -0.4, 0, 0, 1)
        contact(layout, cell, kit, -0.2, 0.5)
    style = {"kit": kit, "kind": ring_tap, "implant": ring_implant, "contacts": ring_contacts}
    if ring_kind == "closed":
        ring(layout, cell, -1, -2.5, 9, 2, **style)
    elif ring_kind == "abut":
        ring(layout, cell, -1, -2.5, 9, 2, abut=True, **style)
    elif ring_kind == "open":
        ring(layout, cell, -1, -2.5, 9, 2, gap=1.0, **style)
    elif ring_kind == "gap":
        ring(layout, cell, -1, -2.5, 9, 2, gap=GRID, **style)
    if ring_poly is not None:
        # reach GatPoly from inside up to the ring, or onto it
        rect(layout, cell, poly, -1 - ring_poly, -1, -0.8, 0)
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
    ox1, oy1, ox2, oy2 = ring(layout, cell, -1, -7, x2, 7)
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
    ox1, oy1, ox2, oy2 = ring(layout, cell, x0 - 1, -1.5, -x0 + 1, 2)
    for i, role in enumerate(roles):
        x = x0 + i * pitch
        place(cell, unit, x, 0, "X%s%d" % (role, i + 1))
        if role == "D":
            rect(layout, cell, M1, x - 0.5, -0.2, x + 0.5, 1.35)
            side = ox1 + RING_W / 2 if i == 0 else ox2 - RING_W / 2
            rect(layout, cell, M1, side, 0.5, x, 0.9)
    return cell


def write(layout, case, kit, gds):
    folder = os.path.join(out, case, kit)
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
                     ("rectifier_renamed", {"name": "rbb_rect"}),
                     ("ring_contact_in_corner", {"ring_contacts": [(-1.085, -2.765), (4, 2.265), (-1.265, -0.25), (9.265, -0.25)]}),
                     ("ring_contact_one_grid_step_past_corner",
                      {"ring_contacts": [(-1.085 + GRID, -2.765), (4, 2.265), (-1.265, -0.25), (9.265, -0.25)]}),
                     ("ring_contact_touching", {"ring_contacts": [(4, -2.765), (4, 2.265), (-1.615, -0.25), (9.265, -0.25)]}),
                     ("ring_contact_one_grid_step_on",
                      {"ring_contacts": [(4, -2.765), (4, 2.265), (-1.615 + GRID, -0.25), (9.265, -0.25)]}),
                     ("well_tap_uncontacted", {"ntap_contact": False})):
    layout = new()
    rectifier(layout, **kwargs)
    write(layout, case, "sky130", "rbb_rectifier.gds")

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
    write(layout, case, "sky130", "rbb_pump.gds")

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
    write(layout, case, "sky130", "rbb_divider.gds")

# pairs, in the comparator with its divider
for case, latch in (("pair_complete", "DABBAD"), ("pair_no_end_dummy", "DABBA")):
    layout = new()
    top = layout.create_cell("rbb_comparator")
    place(top, divider(layout, "divider_rbb_comparator", SLOTS), 0, 0)
    place(top, pair(layout, "pair_cc_preamp", "DABBAD"), 4, 12)
    place(top, pair(layout, "pair_cc_latch", latch), 4, 18)
    write(layout, case, "sky130", "rbb_comparator.gds")

# GDS that the check's tables do not name, or in a folder that names no kit
layout = new()
rectifier(layout)
write(layout, "gds_unknown_name", "sky130", "rbb_other.gds")
write(layout, "gds_outside_kit_folders", "nokit", "rbb_rectifier.gds")
write(layout, "gds_unlisted_on_kit", "sg13g2", "rbb_divider.gds")

# SG13G2 rectifier rings and wells, with taps cut from Activ
for case, kwargs in (("ring_closed", {}), ("ring_gap_one_grid_step", {"ring_kind": "gap"}),
                     ("ring_device_outside", {"outside": True}), ("ring_without_psd", {"ring_tap": "n"}),
                     ("ring_psd_flush", {"ring_implant": 0.0}),
                     ("ring_psd_one_grid_step_short", {"ring_implant": -GRID}),
                     ("ring_poly_touching", {"ring_poly": 0.0}),
                     ("ring_poly_one_grid_step_over", {"ring_poly": GRID}),
                     ("well_with_tap", {}), ("well_psd_tie_only", {"ntap": "p"}),
                     ("well_without_tap", {"ntap": None}), ("well_butted_tap", {"ntap": None, "butted": True}),
                     ("well_tap_to_edge", {"ntap_past": 0.0}),
                     ("well_tap_one_grid_step_past", {"ntap_past": GRID}),
                     ("well_tap_uncontacted", {"ntap_contact": False})):
    layout = new()
    rectifier(layout, kit="sg13g2", **kwargs)
    write(layout, case, "sg13g2", "rbb_rectifier.gds")

# SG13G2 pump's two rectifiers
for case, ringed in (("pump_ring_each", "closed"), ("pump_outer_ring_only", None)):
    layout = new()
    cell = rectifier(layout, ring_kind=ringed, kit="sg13g2")
    top = layout.create_cell("rbb_pump")
    for i in range(2):
        place(top, cell, 0, 8 * i, "XR%d" % (i + 1))
    if not ringed:
        ring(layout, top, -2, -4, 10, 12, kit="sg13g2")
    write(layout, case, "sg13g2", "rbb_pump.gds")

# deliberate test bugs in copies of the built rectifiers of both kits
plants = os.path.join(os.path.dirname(os.path.abspath(__file__)), "invariant_plants.py")
with open(plants) as source:
    exec(compile(source.read(), plants, "exec"))
plant_all(built, out)
