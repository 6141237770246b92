# SG13G2 latch-up and wide-metal rules

import math
import os
import sys
import time

import klayout.db as db

# SG13G2 layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# LU.b, in um
LU_B = 20.0

# Wide-metal spacing: rule, figure, layer, width above, run above, least space (um)
SPACING = [("M1.e", "m1_e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "m1_f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING.append(("M%d.e" % number, "m%d_e" % number, "Metal%d" % number, 0.39, 1.0, 0.24))
    SPACING.append(("M%d.f" % number, "m%d_f" % number, "Metal%d" % number, 10.0, 10.0, 0.6))
SPACING.append(("TM2.bR", "tm2_br", "TopMetal2", 5.0, 50.0, 5.0))

# The LU.b search gives up on an N+ piece with more tie corners in play than this, because its
# work grows with the cube of their number.
MAX_SITES = 100


class Failure(Exception):
    pass


class Report:
    def __init__(self, out):
        self.out = out
        self.violations = 0

    def line(self, text):
        self.out.write(text + "\n")
        self.out.flush()

    # Print a figure given in database units
    def figure(self, name, value, dbu):
        self.line("%s = %.3f" % (name, value * dbu))

    def violation(self, rule, text):
        self.violations += 1
        self.line("check_sg13g2_rules: FAIL %s: %s" % (rule, text))


def um(value):
    return "%.3f" % value


def count(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def box_text(box, dbu):
    return "(%s, %s; %s, %s)" % (um(box.left * dbu), um(box.bottom * dbu), um(box.right * dbu), um(box.top * dbu))


# Convert a rule value to database units, refusing one that falls between two units
def units(value, dbu):
    steps = round(value / dbu)
    if abs(steps * dbu - value) > 1e-9:
        raise Failure("the database unit %g um does not resolve the rule value %g um" % (dbu, value))
    return steps


def read(path):
    if not os.path.isfile(path):
        raise Failure("missing")
    if os.path.getsize(path) == 0:
        raise Failure("empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failure("unreadable: %s" % str(error).splitlines()[0])
    tops = layout.top_cells()
    if not tops:
        raise Failure("holds no cell")
    if len(tops) > 1:
        raise Failure("%d top cells (%s), expected one" % (len(tops), ", ".join(cell.name for cell in tops)))
    if tops[0].bbox().empty():
        raise Failure("top cell %s holds no shapes" % tops[0].name)
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# Squared distance from a point to a box, zero inside
def box_d2(box, x, y):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return dx * dx + dy * dy


# Decide whether the point (X/D, Y/D) lies in the closed Manhattan polygon
def inside(polygon, x, y, d):
    crossings = 0
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x * d, edge.p1.y * d, edge.p2.x * d, edge.p2.y * d
        if x1 == x2:
            if x == x1 and min(y1, y2) <= y <= max(y1, y2):
                return True
            if x1 > x and min(y1, y2) <= y < max(y1, y2):
                crossings += 1
        elif y == y1 and min(x1, x2) <= x <= max(x1, x2):
            return True
    return crossings % 2 == 1


# Find the point of a Manhattan polygon farthest from its nearest site. The maximum lies at a
# vertex, where an edge crosses the bisector of two sites, or at the circumcentre of three.
def farthest(polygon, sites):
    candidates = []
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    candidates += [(point.x, point.y, 1) for point in points]

    # bisectors as a x + b y = c
    lines = {}
    for i, (xi, yi) in enumerate(sites):
        for j in range(i + 1, len(sites)):
            xj, yj = sites[j]
            lines[i, j] = (2 * (xj - xi), 2 * (yj - yi), xj * xj + yj * yj - xi * xi - yi * yi)

    # crossings of the edges with the bisectors
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        for a, b, c in lines.values():
            if x1 == x2 and b != 0:
                x, y, d = x1 * b, c - a * x1, b
                low, high = min(y1, y2), max(y1, y2)
                if d < 0:
                    x, y, d = -x, -y, -d
                if low * d <= y <= high * d:
                    candidates.append((x, y, d))
            elif y1 == y2 and a != 0:
                x, y, d = c - b * y1, y1 * a, a
                low, high = min(x1, x2), max(x1, x2)
                if d < 0:
                    x, y, d = -x, -y, -d
                if low * d <= x <= high * d:
                    candidates.append((x, y, d))

    # circumcentres inside the polygon
    box = polygon.bbox()
    total = len(sites)
    for i in range(total):
        for j in range(i + 1, total):
            a1, b1, c1 = lines[i, j]
            for k in range(j + 1, total):
                a2, b2, c2 = lines[i, k]
                d = a1 * b2 - a2 * b1
                if d == 0:
                    continue
                x, y = c1 * b2 - c2 * b1, a1 * c2 - a2 * c1
                if d < 0:
                    x, y, d = -x, -y, -d
                if box.left * d <= x <= box.right * d and box.bottom * d <= y <= box.top * d and inside(polygon, x, y, d):
                    candidates.append((x, y, d))

    # the squared distance of each candidate to its nearest site, as a fraction over d squared
    worst = None
    for x, y, d in candidates:
        nearest = min((x - sx * d) ** 2 + (y - sy * d) ** 2 for sx, sy in sites)
        if worst is None or nearest * worst[3] > worst[2] * d * d:
            worst = (x, y, nearest, d * d, d)
    return worst


class Latchup:
    def __init__(self, nplus, ties, dbu):
        self.nplus = nplus
        self.dbu = dbu
        self.boxes = []
        self.sites = []
        for polygon in ties.each():
            for piece in polygon.decompose_trapezoids():
                if not piece.is_box():
                    raise Failure("a substrate tie within %s is not Manhattan" % box_text(piece.bbox(), dbu))
                self.boxes.append(piece.bbox())
            self.sites += [(point.x, point.y) for point in polygon.each_point_hull()]
            for hole in range(polygon.holes()):
                self.sites += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
        for polygon in nplus.each():
            if not polygon.is_rectilinear():
                raise Failure("an N+ Activ area within %s is not Manhattan" % box_text(polygon.bbox(), dbu))

    # Distances from a tie box are horizontal or vertical within its slabs, so the N+ left
    # outside the slabs grown by r is beyond r of the ties unless a tie corner reaches it.
    def beyond(self, r):
        reach = db.Region()
        for box in self.boxes:
            reach.insert(box.enlarged(r, 0))
            reach.insert(box.enlarged(0, r))
        found = []
        for piece in (self.nplus - reach).each():
            box = piece.bbox()
            near = [site for site in self.sites if box_d2(box, *site) <= r * r]
            if not near:
                found.append((piece, None))
                continue

            # drop the corners that are farther from the piece than another corner's far side
            corners = ((box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top))
            bound = min(max((x - cx) ** 2 + (y - cy) ** 2 for cx, cy in corners) for x, y in near)
            near = [site for site in near if box_d2(box, *site) <= bound]
            if len(near) > MAX_SITES:
                raise Failure("%d tie corners in play for the N+ Activ within %s, more than the script's limit of %d"
                              % (len(near), box_text(box, self.dbu), MAX_SITES))
            worst = farthest(piece, near)
            if worst[2] > r * r * worst[3]:
                found.append((piece, worst))
        return found

    # Distance of the point (X/D, Y/D) to the nearest tie, in database units
    def distance(self, x, y, d=1):
        nearest = None
        for box in self.boxes:
            dx = max(box.left * d - x, 0, x - box.right * d)
            dy = max(box.bottom * d - y, 0, y - box.top * d)
            if nearest is None or dx * dx + dy * dy < nearest:
                nearest = dx * dx + dy * dy
        return math.sqrt(nearest) / d


def check_latchup(layout, top, report):
    dbu = layout.dbu
    limit = units(LU_B, dbu)

    # derive N+ Activ and the pSD tie in PWell as the kit's latch-up deck does
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    digisub = shapes(layout, top, DIGISUB)
    gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - nwell - gap
    nplus = ((activ - (psd + shapes(layout, top, NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()

    if nplus.is_empty():
        report.line("# lu_b_max_um: none, no N+ Activ outside NWell")
        return
    if ties.is_empty():
        report.line("# lu_b_max_um: none, %s outside NWell and no substrate tie" % count(nplus.count(), "N+ Activ area"))
        for polygon in nplus.each():
            report.violation("LU.b", "N+ Activ %s has no pSD substrate tie in the layout" % box_text(polygon.bbox(), dbu))
        return
    latchup = Latchup(nplus, ties, dbu)

    # start the search at the N+ corner farthest from a tie
    corner = max(min(box_d2(box, point.x, point.y) for box in latchup.boxes)
                 for polygon in nplus.each() for point in polygon.each_point_hull())
    high = math.isqrt(corner)
    if high * high < corner:
        high += 1
    low = high - 1
    if latchup.beyond(high):
        box = (nplus + ties).bbox()
        low, high = high, math.isqrt(box.width() ** 2 + box.height() ** 2) + 2
        if latchup.beyond(high):
            raise Failure("LU.b search found N+ beyond the layout's diagonal")

    # halve the interval down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if latchup.beyond(middle):
            low = middle
        else:
            high = middle
    report.figure("lu_b_max_um", high, dbu)
    points = []
    for piece, worst in latchup.beyond(low):
        if worst:
            x, y, _, _, d = worst
            points.append((latchup.distance(x, y, d), x / d, y / d))
        else:
            points.append((math.inf, piece.bbox().center().x, piece.bbox().center().y))
    where = ""
    if points:
        _, x, y = max(points)
        where = ", the farthest near (%s, %s)" % (um(x * dbu), um(y * dbu))
    report.line("# lu_b: %s outside NWell, %s%s"
                % (count(nplus.count(), "N+ Activ area"), count(ties.count(), "substrate tie"), where))

    # one violation per N+ piece with a point beyond the limit
    for piece, worst in latchup.beyond(limit):
        if worst is None:
            report.violation("LU.b", "N+ Activ %s lies beyond %g um of every substrate tie"
                             % (box_text(piece.bbox(), dbu), LU_B))
        else:
            # give the distance where the point itself lies beyond the limit, not on the edge of a tie's reach
            x, y, _, _, d = worst
            distance = latchup.distance(x, y, d) * dbu
            where = "(the N+ out of the ties' reach lies within %s)" % box_text(piece.bbox(), dbu)
            if distance > LU_B:
                report.violation("LU.b", "N+ Activ point (%s, %s) lies %.4f um from the nearest substrate tie, beyond %g um %s"
                                 % (um(x / d * dbu), um(y / d * dbu), distance, LU_B, where))
            else:
                report.violation("LU.b", "N+ Activ next to (%s, %s) lies beyond %g um of every substrate tie %s"
                                 % (um(x / d * dbu), um(y / d * dbu), LU_B, where))


def check_spacing(layout, top, report):
    dbu = layout.dbu
    metals = {name: shapes(layout, top, layer) for name, layer in METALS.items()}
    inductor = shapes(layout, top, IND)
    for rule, figure, layer, width, run, space in SPACING:
        metal = metals[layer]

        # keep the parts wider than the threshold, outside IND on TopMetal2
        source = metal - inductor if layer == "TopMetal2" else metal
        half = units(width / 2, dbu)
        wide = source.sized(-half).sized(half)

        # measure every facing pair within twice the rule, shielding off so that two wide lines count
        least = units(space, dbu)
        window = 2 * least
        pairs = metal.separation_check(wide, window, False, db.Region.Projection, None,
                                       units(run, dbu) + 1, None, False)
        if pairs.is_empty():
            report.line("# %s_min_space_um: none, no %s pair wider than %g um over a run above %g um within %g um"
                        % (figure, layer, width, run, window * dbu))
            continue
        report.figure(figure + "_min_space_um", min(pair.distance() for pair in pairs.each()), dbu)

        # one violation per gap, the mirrored pair of two wide lines counted once
        seen = set()
        for pair in sorted(pairs.each(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom)):
            if pair.distance() >= least or str(pair.bbox()) in seen:
                continue
            seen.add(str(pair.bbox()))
            length = min(pair.first.length(), pair.second.length())
            report.violation(rule, "%s space %s um, below %g um beside a line wider than %g um over a %s um run, at %s"
                             % (layer, um(pair.distance() * dbu), space, width, um(length * dbu),
                                box_text(pair.bbox(), dbu)))


def check(path, report):
    layout, top = read(path)
    report.line("check_sg13g2_rules: %s, top cell %s" % (path, top.name))
    used = [ACTIV] + list(METALS.values())
    if all(shapes(layout, top, layer).is_empty() for layer in used):
        raise Failure("no shape on Activ, Metal1 to Metal5 or TopMetal2, so nothing to check")
    check_latchup(layout, top, report)
    check_spacing(layout, top, report)


# Check one GDS and return the exit status
def run(path, out):
    report = Report(out)
    start = time.process_time()
    if not path:
        report.line("check_sg13g2_rules: (none) FAIL: no GDS given; run klayout -b -r checks/check_sg13g2_rules.py -rd gds=FILE")
        return 1
    try:
        check(path, report)
    except Failure as error:
        report.line("check_sg13g2_rules: %s FAIL: %s" % (path, error))
        return 1
    except Exception as error:
        report.line("check_sg13g2_rules: %s FAIL: crash, %s: %s" % (path, type(error).__name__, error))
        return 1
    seconds = time.process_time() - start
    if report.violations:
        report.line("check_sg13g2_rules: %s FAIL, %s (%.2f s)" % (path, count(report.violations, "violation"), seconds))
        return 1
    report.line("check_sg13g2_rules: %s PASS, LU.b and %d spacing rules, no violation (%.2f s)"
                % (path, len(SPACING), seconds))
    return 0


if __name__ == "__main__":
    sys.exit(run(globals().get("gds"), sys.stdout))
