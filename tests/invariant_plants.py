# Deliberate test bugs: ring and tap contacts removed
#
# These are deliberate test bugs. tests/invariant_cases.py plants each in a copy of a built
# rbb_rectifier GDS in the test's own folder, never in build/gds, and the layout invariant check
# must refuse every copy but the unchanged one.

import os

import klayout.db as db

# Layers of the rectifier's own shapes on each kit
PLANT_KITS = {
    "sky130": {"ring": (65, 44), "cut": (66, 44), "upper": (67, 44), "nsdm": (93, 44)},
    "sg13g2": {"ring": (1, 0), "cut": (6, 0), "upper": (8, 0), "psd": (14, 0), "nwell": (31, 0)},
}


def own(layout, cell, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.shapes(index))
    region.min_coherence = True
    return region.merged()


# Find the ring, a merged polygon with a hole, and the box of its hole
def ring_and_hole(layout, cell, kit):
    rings = [polygon for polygon in own(layout, cell, kit["ring"]).each() if polygon.holes() > 0]
    if len(rings) != 1:
        raise ValueError("%d closed rings in rbb_rectifier, not one" % len(rings))
    hole = db.Polygon([point for point in rings[0].each_point_hole(0)]).bbox()
    return db.Region(rings[0]), hole


# Find the N-taps: tap under nsdm on SKY130, Activ without pSD in the well on SG13G2
def ntaps(layout, cell, kit, name):
    if name == "sky130":
        return own(layout, cell, kit["ring"]) & own(layout, cell, kit["nsdm"])
    free = own(layout, cell, kit["ring"]) - own(layout, cell, kit["psd"])
    return free.inside(own(layout, cell, kit["nwell"]))


# Erase the shapes of a layer that overlap a region
def erase(layout, cell, layer, region):
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    doomed = [shape for shape in cell.shapes(index).each()
              if not db.Region(shape.polygon).overlapping(region).is_empty()]
    for shape in doomed:
        cell.shapes(index).erase(shape)
    return len(doomed)


# The straight run of one side of the ring, between its corners
def run(ring, hole, side):
    outer = ring.bbox()
    box = {"bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
           "top": db.Box(hole.left, hole.top, hole.right, outer.top),
           "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
           "right": db.Box(hole.right, hole.bottom, outer.right, hole.top)}[side]
    return ring & db.Region(box)


# Plant one bug in a copy of SOURCE written to TARGET
def plant(source, target, name, bug):
    kit = PLANT_KITS[name]
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell("rbb_rectifier")
    if cell is None:
        raise ValueError("%s holds no rbb_rectifier" % source)
    ring, hole = ring_and_hole(layout, cell, kit)
    if bug == "unchanged":
        count = 0
    elif bug == "ring_contacts_removed":
        count = erase(layout, cell, kit["cut"], ring)
    elif bug in ("ring_mcon_removed", "ring_metal1_removed"):
        count = erase(layout, cell, kit["upper"], ring)
    elif bug.startswith("ring_") and bug.endswith("_contacts_removed"):
        side = bug[len("ring_"):-len("_contacts_removed")]
        count = erase(layout, cell, kit["cut"], run(ring, hole, side))
    elif bug == "ntap_contacts_removed":
        count = erase(layout, cell, kit["cut"], ntaps(layout, cell, kit, name))
    else:
        raise ValueError("no bug named %s" % bug)
    if bug != "unchanged" and count == 0:
        raise ValueError("%s erased nothing" % bug)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    print("plant: %s in %s: %d shapes erased" % (bug, target, count))


def plant_all(built, out):
    bugs = ["unchanged", "ring_contacts_removed", "ring_bottom_contacts_removed", "ring_top_contacts_removed",
            "ring_left_contacts_removed", "ring_right_contacts_removed", "ntap_contacts_removed"]
    for name, upper in (("sky130", "ring_mcon_removed"), ("sg13g2", "ring_metal1_removed")):
        source = os.path.join(built, name, "rbb_rectifier.gds")
        for bug in bugs + [upper]:
            target = os.path.join(out, "real_" + bug, name, "rbb_rectifier.gds")
            try:
                plant(source, target, name, bug)
            except Exception as error:
                # leave the copy out, so that its case fails as missing
                print("plant: %s on %s failed: %s" % (bug, name, error))
