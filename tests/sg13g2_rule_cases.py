# Test layouts for the SG13G2 rule script

import math
import os

import klayout.db as db

out = globals().get("out") or "build/tests/sg13g2_rules"

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
FOREIGN = (63, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
GRID = 0.005
ENDING = {"pass": "passes", "fail": "fails"}

# Rules under test: figure, rule, layer, width above, run above, least space, neighbour width
RULES = [
    ("m1_e", "M1.e", "Metal1", 0.3, 1.0, 0.22, 0.16),
    ("m1_f", "M1.f", "Metal1", 10.0, 10.0, 0.6, 0.16),
    ("m2_e", "M2.e", "Metal2", 0.39, 1.0, 0.24, 0.2),
    ("m5_e", "M5.e", "Metal5", 0.39, 1.0, 0.24, 0.2),
    ("m3_f", "M3.f", "Metal3", 10.0, 10.0, 0.6, 0.2),
    ("tm2_br", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0),
]

expected = []


def rect(cell, layer, x1, y1, x2, y2, trans=db.DTrans()):
    layout = cell.layout()
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans)
    cell.shapes(layout.layer(*layer)).insert(box)


def tie(cell, x1, y1, x2, y2):
    rect(cell, ACTIV, x1, y1, x2, y2)
    rect(cell, PSD, x1, y1, x2, y2)


# Write one case and what the script must say about it: pass or fail, the rule of every
# violation line and their count, one figure with its value from the drawn coordinates, and
# for a file that can't be checked, the words of its message
def write(name, draw, verdict, rule="-", violations=0, figure="-", value=None, dbu=0.001, says=""):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    draw(top)
    layout.write(os.path.join(out, name + ".gds"))
    if violations == 0:
        rule = "-"
    if value is None:
        text = "-" if figure == "-" else "none"
    else:
        text = "%.6f" % value
    expected.append(("%s %s %s %d %s %s %s" % (name, verdict, rule, violations, figure, text, says)).rstrip())
    print("sg13g2_rule_cases: wrote %s.gds" % name)


def label(value):
    return ("%.3f" % value).rstrip("0").rstrip(".")


# A wide line and a neighbour: the wide one from x = 0, the neighbour to its right over the run,
# the wide one 1 um longer at both ends, so that the run alone sets the projection
def pair(layer, wide, narrow, space, run, trans=db.DTrans()):
    def draw(top):
        rect(top, METAL[layer], 0, -1, wide, run + 1, trans)
        rect(top, METAL[layer], wide + space, 0, wide + space + narrow, run, trans)
    return draw


# A wide line between two neighbours at the gaps given, left and right
def between(layer, wide, narrow, left, right, run):
    def draw(top):
        rect(top, METAL[layer], 0, -1, wide, run + 1)
        rect(top, METAL[layer], -left - narrow, 0, -left, run)
        rect(top, METAL[layer], wide + right, 0, wide + right + narrow, run)
    return draw


os.makedirs(out, exist_ok=True)

# each rule one grid step either side of, and at, its space, width and run limits
for figure, rule, layer, width, run, space, narrow in RULES:
    wide = width + 0.1
    long = run + 1.0
    close = space - GRID
    metric = figure + "_min_space_um"
    for step in (-GRID, 0.0, GRID):
        gap = space + step
        fails = step < 0
        write("%s_space_%s_%s" % (figure, label(gap), "fails" if fails else "passes"),
              pair(layer, wide, narrow, gap, long), "fail" if fails else "pass", rule, int(fails), metric, gap)
    for step in (-GRID, 0.0, GRID):
        fails = step > 0
        write("%s_width_%s_%s" % (figure, label(width + step), "fails" if fails else "passes"),
              pair(layer, width + step, narrow, close, long), "fail" if fails else "pass", rule, int(fails),
              metric, close if fails else None)
    for step in (-GRID, 0.0, GRID):
        fails = step > 0
        write("%s_run_%s_%s" % (figure, label(run + step), "fails" if fails else "passes"),
              pair(layer, wide, narrow, close, run + step), "fail" if fails else "pass", rule, int(fails),
              metric, close if fails else None)

# wide and narrow neighbours in either order, and two wide lines
for figure, rule, layer, width, run, space, narrow in RULES[0:1] + RULES[2:3]:
    wide = width + 0.1
    close = space - GRID
    metric = figure + "_min_space_um"
    for side, trans in (("left", db.DTrans()), ("right", db.DTrans(db.DTrans.M90)),
                        ("below", db.DTrans(db.DTrans.R90)), ("above", db.DTrans(db.DTrans.R270))):
        write("%s_wide_%s_fails" % (figure, side), pair(layer, wide, narrow, close, 2.0, trans), "fail", rule, 1, metric, close)
    write("%s_both_wide_fails" % figure, pair(layer, wide, wide, close, 2.0), "fail", rule, 1, metric, close)
    write("%s_both_narrow_passes" % figure, pair(layer, width, narrow, close, 2.0), "pass", "-", 0, metric, None)

# the least of two unequal gaps, nearer gap on either side
for near, far, verdict in ((0.23, 0.25, "pass"), (0.215, 0.25, "fail")):
    count = int(verdict == "fail")
    rule = "M1.e" if count else "-"
    write("m1_e_nearer_%s_left_%s" % (label(near), ENDING[verdict]), between("Metal1", 0.4, 0.16, near, far, 2.0),
          verdict, rule, count, "m1_e_min_space_um", near)
    write("m1_e_nearer_%s_right_%s" % (label(near), ENDING[verdict]), between("Metal1", 0.4, 0.16, far, near, 2.0),
          verdict, rule, count, "m1_e_min_space_um", near)

# TopMetal2 under IND is left out of the wide lines
write("tm2_br_under_ind_passes",
      lambda top: (pair("TopMetal2", 5.1, 2.0, 4.995, 51.0)(top), rect(top, IND, -1, -2, 6.1, 53)),
      "pass", "-", 0, "tm2_br_min_space_um", None)


# LU.b: an N+ area right of a tie, its far edge at the distance given
def straight(distance):
    def draw(top):
        tie(top, 0, 0, 1, 4)
        rect(top, ACTIV, 5, 0, 1 + distance, 4)
    return draw


# LU.b: an N+ area up and right of a tie, its far corner at (dx, dy) from the tie's corner
def diagonal(dx, dy):
    def draw(top):
        tie(top, 0, 0, 1, 1)
        rect(top, ACTIV, 2, 2, 1 + dx, 1 + dy)
    return draw


# LU.b: an N+ bar between two ties that are the gap given apart
def bar(gap):
    def draw(top):
        tie(top, 0, 0, 1, 4)
        rect(top, ACTIV, 2, 0, gap, 4)
        tie(top, 1 + gap, 0, 2 + gap, 4)
    return draw


# LU.b: a 1 um N+ bar with its far edge at the distance given from the near tie, the far tie
# 25 um past the bar on the other side; the far tie is drawn first when mirrored
def two_ties(distance, mirrored):
    def draw(top):
        trans = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()
        near = (-distance + 1 - 1, 0, -distance + 1, 4)
        far = (1 + 25, 0, 1 + 26, 4)
        order = (far, near) if mirrored else (near, far)
        for x1, y1, x2, y2 in order:
            rect(top, ACTIV, x1, y1, x2, y2, trans)
            rect(top, PSD, x1, y1, x2, y2, trans)
        rect(top, ACTIV, 0, 0, 1, 4, trans)
    return draw


# LU.b: a tie with N+ areas at 10 and 15 um, the farther on either side
def two_areas(mirrored):
    def draw(top):
        trans = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()
        rect(top, ACTIV, 0, 0, 1, 4, trans)
        rect(top, PSD, 0, 0, 1, 4, trans)
        rect(top, ACTIV, -10, 0, -5, 4, trans)
        rect(top, ACTIV, 6, 0, 16, 4, trans)
    return draw


# LU.b: an N+ square at the centre of a closed tie ring, the ring's hole the size given
def ring(hole):
    def draw(top):
        outer = hole + 2
        tie(top, 0, 0, outer, 1)
        tie(top, 0, outer - 1, outer, outer)
        tie(top, 0, 1, 1, outer - 1)
        tie(top, outer - 1, 1, outer, outer - 1)
        middle = outer / 2
        rect(top, ACTIV, middle - 1, middle - 1, middle + 1, middle + 1)
    return draw


for step in (-GRID, 0.0, GRID):
    distance = 20 + step
    fails = step > 0
    verdict = "fail" if fails else "pass"
    rule = "LU.b" if fails else "-"
    write("lu_b_straight_%s_%s" % (label(distance), ENDING[verdict]), straight(distance), verdict, rule, int(fails),
          "lu_b_max_um", distance)
    write("lu_b_between_ties_%s_%s" % (label(distance), ENDING[verdict]), bar(2 * distance), verdict, rule, int(fails),
          "lu_b_max_um", distance)
    dx, dy = 12 + step, 16 + step
    write("lu_b_diagonal_%s_%s" % (label(math.hypot(dx, dy)), ENDING[verdict]), diagonal(dx, dy), verdict, rule,
          int(fails), "lu_b_max_um", math.hypot(dx, dy))
for step in (-GRID, GRID):
    distance = 20 + step
    verdict = "fail" if step > 0 else "pass"
    rule = "LU.b" if step > 0 else "-"
    for side, mirrored in (("left", False), ("right", True)):
        write("lu_b_near_tie_%s_%s_%s" % (side, label(distance), ENDING[verdict]), two_ties(distance, mirrored),
              verdict, rule, int(step > 0), "lu_b_max_um", distance)
# LU.b: N+ 20 um across from a tie and reaching 1 nm or one grid step above it, so the far
# corner is beyond the limit by far less than a nanometre
for step, text in ((0.001, "1nm"), (GRID, "5nm")):
    write("lu_b_corner_%s_above_fails" % text,
          lambda top, step=step: (tie(top, 0, 0, 1, 1), rect(top, ACTIV, 2, 0, 21, 1 + step)),
          "fail", "LU.b", 1, "lu_b_max_um", math.hypot(20, step))
write("lu_b_farther_area_right_passes", two_areas(False), "pass", "-", 0, "lu_b_max_um", 15.0)
write("lu_b_farther_area_left_passes", two_areas(True), "pass", "-", 0, "lu_b_max_um", 15.0)
write("lu_b_ring_hole_38_passes", ring(38), "pass", "-", 0, "lu_b_max_um", 19.0)
write("lu_b_ring_hole_48_fails", ring(48), "fail", "LU.b", 1, "lu_b_max_um", 24.0)

# LU.b: what counts as N+ and as a tie
write("lu_b_no_tie_fails", lambda top: rect(top, ACTIV, 0, 0, 2, 2), "fail", "LU.b", 1, "lu_b_max_um", None)
write("lu_b_no_nplus_passes", lambda top: tie(top, 0, 0, 2, 2), "pass", "-", 0, "lu_b_max_um", None)
write("lu_b_ntap_in_well_ignored_passes",
      lambda top: (straight(5)(top), rect(top, ACTIV, 40, 0, 42, 2), rect(top, NWELL, 39, -1, 43, 3)),
      "pass", "-", 0, "lu_b_max_um", 5.0)
write("lu_b_psd_in_well_no_tie_fails",
      lambda top: (tie(top, 0, 0, 1, 4), rect(top, ACTIV, 30, 0, 31, 4), tie(top, 34, 0, 35, 4),
                   rect(top, NWELL, 33, -1, 36, 5)),
      "fail", "LU.b", 1, "lu_b_max_um", 30.0)
write("lu_b_tie_under_pwell_block_fails",
      lambda top: (tie(top, 0, 0, 1, 4), rect(top, ACTIV, 30, 0, 31, 4), tie(top, 34, 0, 35, 4),
                   rect(top, PWELL_BLOCK, 33, -1, 36, 5)),
      "fail", "LU.b", 1, "lu_b_max_um", 30.0)


# files that can't be checked
def two_tops(top):
    rect(top, METAL["Metal1"], 0, 0, 1, 1)
    rect(top.layout().create_cell("other"), METAL["Metal1"], 0, 0, 1, 1)


def slanted(top):
    tie(top, 0, 0, 1, 4)
    top.shapes(top.layout().layer(*ACTIV)).insert(db.DPolygon([db.DPoint(3, 0), db.DPoint(5, 2), db.DPoint(5, 0)]))


db.Layout().write(os.path.join(out, "gds_no_cell_fails.gds"))
expected.append("gds_no_cell_fails fail - 0 - - holds no cell")
write("gds_no_shapes_fails", lambda top: None, "fail", says="holds no shapes")
write("gds_two_tops_fails", two_tops, "fail", says="2 top cells")
write("gds_foreign_layer_only_fails", lambda top: rect(top, FOREIGN, 0, 0, 1, 1), "fail", says="nothing to check")
write("gds_dbu_2nm_fails", lambda top: rect(top, METAL["Metal2"], 0, 0, 1, 1), "fail", dbu=0.002,
      says="does not resolve the rule value")
write("lu_b_slanted_nplus_fails", slanted, "fail", says="is not Manhattan")


# The comparison case: a wide Metal2 line and its neighbour, a Metal3 pair at another space,
# and an N+ area whose far corner lies off both axes of its tie's corner
def compare(top):
    rect(top, METAL["Metal2"], 0, 0, 0.6, 5)
    rect(top, METAL["Metal2"], 0.935, 1, 1.135, 4.2)
    rect(top, METAL["Metal3"], 0, 0, 0.5, 5)
    rect(top, METAL["Metal3"], 0.91, 1, 1.11, 4.2)
    tie(top, 0, 10, 1.5, 12)
    rect(top, ACTIV, 3, 13, 1.5 + 7.345, 12 + 11.28)


write("compare_case_passes", compare, "pass", "-", 0, "lu_b_max_um", math.hypot(7.345, 11.28))
with open(os.path.join(out, "compare.expect"), "w") as figures:
    figures.write("m2_e_min_space_um %.6f\n" % (0.935 - 0.6))
    figures.write("m3_e_min_space_um %.6f\n" % (0.91 - 0.5))
    figures.write("lu_b_max_um %.6f\n" % math.hypot(7.345, 11.28))

with open(os.path.join(out, "expect.txt"), "w") as table:
    table.write("\n".join(expected) + "\n")
print("sg13g2_rule_cases: %d cases in %s" % (len(expected), out))
