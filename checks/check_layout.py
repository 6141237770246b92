# Layout invariant check

import os
import sys
import time

import klayout.db as db

RINGED = ("rbb_rectifier", "sram8x8")
DUMMIED = ("pair_cc_", "divider_")

# SKY130: drawn tap layer and local interconnect
SKY130 = {
    "required": {
        "rbb_rectifier": {"rbb_rectifier": 1},
        "rbb_pump": {"rbb_rectifier": 2},
        "rbb_divider": {"divider_rbb_divider": 1},
        "rbb_comparator": {"divider_rbb_comparator": 1, "pair_cc_preamp": 1, "pair_cc_latch": 1},
        "sram8x8": {"sram8x8": 1},
    },
    "layers": {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44),
        "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
        "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
        "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
        "via4": (71, 44), "m5": (72, 20),
    },
    "links": [("tap", "licon"), ("sd", "licon"), ("pc", "licon"), ("licon", "li"), ("li", "mcon"),
              ("mcon", "m1"), ("m1", "via"), ("via", "m2"), ("m2", "via2"), ("via2", "m3"),
              ("m3", "via3"), ("via3", "m4"), ("m4", "via4"), ("via4", "m5")],
    "ntap": "tap 65/44 with nsdm 93/44",
    "contact": ["licon", "li", "mcon", "m1"],
    "chain": "licon 66/44, li 67/20, mcon 67/44, met1 68/20",
}

# SG13G2: taps derived from Activ, contacts straight to Metal1
SG13G2 = {
    "required": {
        "rbb_rectifier": {"rbb_rectifier": 1},
        "rbb_pump": {"rbb_rectifier": 2},
    },
    "layers": {
        "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0),
        "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
        "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
        "topmetal1": (126, 0), "polyres": (128, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    },
    "links": [("tap", "cont"), ("sd", "cont"), ("pc", "cont"), ("cont", "m1"), ("m1", "via1"),
              ("via1", "m2"), ("m2", "via2"), ("via2", "m3"), ("m3", "via3"), ("via3", "m4"),
              ("m4", "via4"), ("via4", "m5"), ("m5", "topvia1"), ("topvia1", "topmetal1"),
              ("topmetal1", "topvia2"), ("topvia2", "topmetal2")],
    "ntap": "Activ 1/0 without pSD 14/0 that no GatPoly 5/0 crosses",
    "contact": ["cont", "m1"],
    "chain": "Cont 6/0, Metal1 8/0",
}

# Kits by the name of the folder that holds the GDS
KITS = {"sky130": SKY130, "sg13g2": SG13G2}

findings = []


def report(ok, kind, where, text):
    findings.append(ok)
    print("check_layout: %s %s %s: %s" % ("ok  " if ok else "FAIL", kind, where, text), flush=True)


def um(value):
    return "%.3f" % value


def box_text(box):
    return "(%s, %s; %s, %s)" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


class Gds:
    def __init__(self, path, kit):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.read(path)
        self.dbu = self.layout.dbu
        self.index = {}
        for name, (layer, datatype) in kit["layers"].items():
            self.index[name] = self.layout.find_layer(layer, datatype)

    def drawn(self, cell, name, coherent=False):
        # Read a layer of a cell and everything below it, never of its parents
        index = self.index[name]
        if index is None:
            region = db.Region()
        else:
            region = db.Region(self.layout.begin_shapes(cell.cell_index(), index))
        region.min_coherence = coherent
        return region.merged()

    def region(self, cell, name, coherent=False):
        if name in self.index:
            return self.drawn(cell, name, coherent)

        # N-tap on a kit with a tap layer
        if name == "ntap" and "tap" in self.index:
            return (self.drawn(cell, "tap") & self.drawn(cell, "nsdm")).merged()

        # taps and device diffusion cut from Activ
        if name not in ("ntap", "tap", "diff"):
            raise KeyError("no layer %s on this kit" % name)
        ntap, tie = self.taps(cell, coherent)
        if name == "ntap":
            return ntap
        tap = ntap + tie
        tap.min_coherence = coherent
        if name == "tap":
            return tap.merged()
        return (self.drawn(cell, "activ") - tap).merged()

    def taps(self, cell, coherent):
        # Cut Activ at the pSD edge before looking for gates, so that a tap butted onto a
        # transistor still counts as a tap.
        activ = self.drawn(cell, "activ")
        psd = self.drawn(cell, "psd")
        poly = self.drawn(cell, "poly")
        nwell = self.drawn(cell, "nwell")
        pieces = []
        for region in (activ - psd, activ & psd):
            region.min_coherence = coherent
            pieces.append(region.merged().not_overlapping(poly))

        # keep N-taps inside the well and ties outside it
        ntap = pieces[0].inside(nwell)
        tie = pieces[1].not_overlapping(nwell)
        for region in (ntap, tie):
            region.min_coherence = coherent
        return ntap.merged(), tie.merged()

    def dbox(self, box):
        return box.to_dtype(self.dbu)


# Find every placement of a cell by name
def placements(gds, names):
    layout = gds.layout
    wanted = set()
    for cell in layout.each_cell():
        if cell.name in names or cell.name.startswith(DUMMIED):
            wanted.add(cell.cell_index())
    found = []
    holds = {}

    def walk(cell, trans, path):
        for inst in cell.each_inst():
            child = inst.cell
            if child.cell_index() not in holds:
                below = set(child.called_cells()) | {child.cell_index()}
                holds[child.cell_index()] = bool(below & wanted)
            if not holds[child.cell_index()]:
                continue
            label = inst.property(61)
            for member in inst.cell_inst.each_cplx_trans():
                full = trans * member
                where = label if label else "%s@%s,%s" % (child.name, um(full.disp.x * gds.dbu), um(full.disp.y * gds.dbu))
                if child.cell_index() in wanted:
                    found.append((child, path + "/" + str(where), full))
                walk(child, full, path + "/" + str(where))

    for top in layout.top_cells():
        if top.cell_index() in wanted:
            found.append((top, top.name, db.ICplxTrans()))
        walk(top, db.ICplxTrans(), top.name)
    return found


# Decide whether a tap shape carries a contact that reaches metal1
def contacted(gds, cell, shapes):
    chain = gds.kit["contact"]
    reached = gds.region(cell, chain[0]).overlapping(shapes)
    for name in chain[1:]:
        reached = gds.region(cell, name).overlapping(reached)
    return not reached.is_empty()


# Cut a ring into its four sides, the straight runs between its corners. A side is the ring
# between an edge of its box and the same edge of its hole's box, along the hole, so a contact
# wholly inside a corner counts for neither side.
def sides_of(polygon):
    outer = polygon.bbox()
    hole = db.Box()
    for number in range(polygon.holes()):
        hole += db.Polygon([point for point in polygon.each_point_hole(number)]).bbox()
    bands = (("bottom", db.Box(hole.left, outer.bottom, hole.right, hole.bottom)),
             ("top", db.Box(hole.left, hole.top, hole.right, outer.top)),
             ("left", db.Box(outer.left, hole.bottom, hole.left, hole.top)),
             ("right", db.Box(hole.right, hole.bottom, outer.right, hole.top)))
    ring = db.Region(polygon)
    return [(name, ring & db.Region(band)) for name, band in bands]


# Name the sides of a ring that carry no contact to metal1
def untied_sides(gds, cell, polygon):
    return [name for name, side in sides_of(polygon) if not contacted(gds, cell, side)]


# Decide whether a closed and tied tap ring in the cell surrounds its devices and well
def ring_of(gds, cell):
    tap = gds.region(cell, "tap", coherent=True)
    devices = gds.region(cell, "diff") + gds.region(cell, "poly") + gds.region(cell, "nwell")
    best = None
    untied = None
    for polygon in tap.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        hull = db.Region(db.Polygon([p for p in polygon.each_point_hull()]))
        inside = hull - ring
        content = (devices + (tap - ring)).merged()
        outside = content - inside
        if content.is_empty():
            continue
        if outside.is_empty():
            loose = untied_sides(gds, cell, polygon)
            if not loose:
                return True, "closed tap ring {ring} round its devices and well, contacted to metal1 on all four sides", polygon.bbox(), None
            if untied is None or len(loose) < len(untied[1]):
                untied = (polygon, loose)
            continue
        if best is None or outside.area() < best[0]:
            best = (outside.area(), polygon, outside)
    if untied is not None:
        polygon, loose = untied
        names = loose[0] if len(loose) == 1 else ", ".join(loose[:-1]) + " and " + loose[-1]
        return False, "closed tap ring {ring} round its devices and well has no contact to metal1 on its %s side%s (%s)" % (
            names, "" if len(loose) == 1 else "s", gds.kit["chain"]), polygon.bbox(), None
    if devices.is_empty():
        return False, "holds no devices or well", None, None
    if best is None:
        return False, "no closed tap ring round its devices and well", None, None
    _, polygon, outside = best
    return False, "tap ring {ring} leaves device or well shapes outside it, within {outside}", polygon.bbox(), outside.bbox()


# Read the cell's conductors, with diffusion cut by its gates and poly cut at resistor bodies
def conductors(gds, cell):
    layers = {}
    for pair in gds.kit["links"]:
        for name in pair:
            if name not in layers and name not in ("sd", "pc"):
                layers[name] = gds.region(cell, name)
    poly = gds.region(cell, "poly")
    layers["sd"] = (gds.region(cell, "diff") - poly).merged()
    layers["pc"] = (poly - gds.region(cell, "polyres")).merged()
    return layers


# Grow the net of the ring through every contact and metal of the cell
def ring_net(layers, links, ring):
    net = {name: db.Region() for name in layers}
    net["tap"] = layers["tap"].interacting(ring)
    size = -1
    while True:
        for lower, upper in links:
            net[upper] = (net[upper] + layers[upper].interacting(net[lower])).merged()
            net[lower] = (net[lower] + layers[lower].interacting(net[upper])).merged()
        grown = sum(region.count() for region in net.values())
        if grown == size:
            return net
        size = grown


# Decide whether both end units of the row are dummies tied to the cell's ring
def dummies_of(gds, cell):
    tap = gds.region(cell, "tap", coherent=True)
    rings = db.Region([polygon for polygon in tap.each() if polygon.holes() > 0])
    if rings.is_empty():
        return False, "no closed tap ring to tie the dummies to"
    layers = conductors(gds, cell)
    net = ring_net(layers, gds.kit["links"], rings)

    # collect the units: placed cells that draw diffusion or poly
    units = []
    shapes = {}
    for inst in cell.each_inst():
        child = inst.cell
        if child.cell_index() not in shapes:
            shapes[child.cell_index()] = {name: gds.region(child, name) for name in ("diff", "poly", "polyres")}
        own = shapes[child.cell_index()]
        if own["diff"].is_empty() and own["poly"].is_empty():
            continue
        for member in inst.cell_inst.each_cplx_trans():
            placed = {name: region.transformed(member) for name, region in own.items()}
            box = (placed["diff"] + placed["poly"]).bbox()
            label = inst.property(61) or "%s@%s,%s" % (child.name, um(member.disp.x * gds.dbu), um(member.disp.y * gds.dbu))
            units.append((box.center(), str(label), placed))
    if len(units) < 3:
        return False, "%d units in the row, fewer than a dummy at each end and one unit between" % len(units)

    # order the row along its longer spread
    xs = [centre.x for centre, _, _ in units]
    ys = [centre.y for centre, _, _ in units]
    axis = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    units.sort(key=lambda unit: (unit[0].x, unit[0].y) if axis == 0 else (unit[0].y, unit[0].x))

    free = []
    for side, (centre, label, placed) in (("first", units[0]), ("last", units[-1])):
        sd = layers["sd"].interacting(placed["diff"] - placed["poly"])
        pc = layers["pc"].interacting(placed["poly"] - placed["polyres"])
        terminals = sd.count() + pc.count()
        loose = (sd - net["sd"]).merged().count() + (pc - net["pc"]).merged().count()
        if terminals == 0 or loose > 0:
            free.append("%s unit %s has %d of %d terminals off the ring" % (side, label, loose if terminals else 0, terminals))
    if free:
        return False, "; ".join(free)
    return True, "end units %s and %s of %d are dummies on the ring" % (units[0][1], units[-1][1], len(units))


# Decide whether every N-well region holds an N-tap contacted to metal1
def wells_of(gds, top):
    wells = gds.region(top, "nwell")
    ntap = gds.region(top, "ntap")
    for polygon in wells.each():
        well = db.Region(polygon)
        where = "%s N-well %s" % (top.name, box_text(gds.dbox(polygon.bbox())))
        inside = ntap.inside(well)
        if inside.is_empty():
            report(False, "well", where, "holds no N-tap (%s)" % gds.kit["ntap"])
        elif not contacted(gds, top, inside):
            report(False, "well", where, "holds no contacted N-tap: none of its N-taps carries a contact to metal1 (%s)"
                   % gds.kit["chain"])
        else:
            report(True, "well", where, "holds an N-tap contacted to metal1")


def check(path):
    name = os.path.basename(path)
    folder = os.path.basename(os.path.dirname(os.path.abspath(path)))
    if folder not in KITS:
        report(False, "gds", name, "lies in folder %s, which names no kit (%s)" % (folder, " or ".join(KITS)))
        return
    kit = KITS[folder]
    stem = name[:-4] if name.endswith(".gds") else name
    if stem not in kit["required"] or not name.endswith(".gds"):
        report(False, "gds", name, "unknown GDS name (the check's %s table lists %s)"
               % (folder, ", ".join(n + ".gds" for n in kit["required"])))
        return
    required = kit["required"][stem]
    if not os.path.isfile(path):
        report(False, "gds", name, "missing")
        return
    try:
        gds = Gds(path, kit)
    except Exception as error:
        report(False, "gds", name, "unreadable: %s" % str(error).splitlines()[0])
        return
    if not list(gds.layout.top_cells()):
        report(False, "gds", name, "holds no cell")
        return

    # count the named cells against the table
    found = placements(gds, set(required) | set(RINGED))
    for cell_name, count in required.items():
        seen = sum(1 for cell, _, _ in found if cell.name == cell_name)
        if seen == count:
            report(True, "cell", cell_name, "placed %d time%s, as %s must hold" % (seen, "" if seen == 1 else "s", name))
        else:
            report(False, "cell", cell_name, "placed %d time%s, but %s must hold it %d" % (seen, "" if seen == 1 else "s", name, count))

    # check each placement of each named cell
    rings = {}
    dummies = {}
    for cell, where, trans in found:
        label = where if where == cell.name else "%s (%s)" % (where, cell.name)
        if cell.name in RINGED:
            if cell.cell_index() not in rings:
                rings[cell.cell_index()] = ring_of(gds, cell)
            ok, text, ring, outside = rings[cell.cell_index()]
            # give the boxes where this placement puts them
            boxes = {}
            for key, box in (("ring", ring), ("outside", outside)):
                if box is not None:
                    boxes[key] = box_text(gds.dbox(box.transformed(trans)))
            report(ok, "ring", label, text.format(**boxes))
        if cell.name.startswith(DUMMIED):
            if cell.cell_index() not in dummies:
                dummies[cell.cell_index()] = dummies_of(gds, cell)
            report(dummies[cell.cell_index()][0], "dummies", label, dummies[cell.cell_index()][1])

    for top in gds.layout.top_cells():
        wells_of(gds, top)


def main():
    path = globals().get("gds")
    start = time.process_time()
    if not path:
        report(False, "gds", "(none)", "no GDS given; run klayout -b -r checks/check_layout.py -rd gds=FILE")
        path = "(none)"
    else:
        try:
            check(path)
        except Exception as error:
            report(False, "crash", os.path.basename(path), "%s: %s" % (type(error).__name__, error))
    failed = findings.count(False)
    seconds = time.process_time() - start
    if failed or not findings:
        print("check_layout: %s FAIL, %d of %d findings failed (%.2f s)" % (path, failed, len(findings), seconds))
        sys.exit(1)
    print("check_layout: %s PASS, %d findings (%.2f s)" % (path, len(findings), seconds))


main()
