# Layout checks

Two KLayout scripts in `checks/` judge every GDS that the layout scripts draw, beside the kits'
own DRC and LVS in the sign-off run. The layout invariant check looks for what the kits' decks do
not see: guard rings, end dummies and well taps, each drawn and tied. The SG13G2 rule script
measures the latch-up rule and the wide-metal spacing rules of SG13G2. The Makefile rule that
writes a GDS runs the invariant check on it, and on SG13G2 the rule script as well, and a failure
fails the rule and removes the GDS.

## Layout invariant check

The guard rings, end dummies and well taps that the primitives draw are checked on every built
GDS by `checks/check_layout.py`, a KLayout script. For the cells in SKY130_CELLS and SG13G2_CELLS,
the rules `make build/gds/sky130/CELL.gds` and `make build/gds/sg13g2/CELL.gds` run it on the GDS
that Magic has just written, and a failure fails the rule and removes the GDS. `make check-layout`
runs it on the GDS of both lists as it lies in `build/gds`. That target rebuilds nothing, and it
fails when a GDS is missing. To check one file, run:

    klayout -b -r checks/check_layout.py -rd gds=build/gds/sky130/rbb_pump.gds

The kit is taken from the name of the folder that holds the GDS, `sky130` or `sg13g2`, and it
selects the layer table and the table of named cells below. A GDS in any other folder fails, and
the message names the folder.

The check prints one line for each finding (`ok` or `FAIL`, the invariant, the placement and what
was found) and a last line with the verdict, PASS or FAIL. It exits non-zero on any failure. A
missing, unreadable or empty GDS, a file name that the table below does not list, and a crash of
the script are failures too. Each run takes about 2.5 s, nearly all of it KLayout's start-up.

Cells are found by their names, never by the kit generators' hashed device cells. Each GDS must
hold the named cells of its row exactly as many times as listed, counted over all placements, so
a renamed or dropped cell fails. Any other cell named rbb_rectifier, sram8x8, `pair_cc_*` or
`divider_*` in a GDS is checked as well. A GDS without a row for its kit fails.

| GDS | Named cells on SKY130 | Named cells on SG13G2 |
|---|---|---|
| rbb_rectifier.gds | rbb_rectifier | rbb_rectifier |
| rbb_pump.gds | rbb_rectifier, twice | rbb_rectifier, twice |
| rbb_divider.gds | divider_rbb_divider | no row |
| rbb_comparator.gds | divider_rbb_comparator, pair_cc_preamp, pair_cc_latch | no row |
| sram8x8.gds | sram8x8 | no row |

A finding names its placement by the path of instance names that Magic writes into the GDS
(`rbb_pump/XRA`), or by the cell name and origin where an instance has no name.

### Guard rings

Every placement of rbb_rectifier and sram8x8 must sit inside a closed ring of tap (65/44) drawn
in that cell (by `prim::guard_ring`). The tap of the cell and its subcells is merged, and shapes
that touch only at a corner are kept apart. A ring is a merged polygon with a hole, and every
diffusion (65/20), poly (66/20), N-well (64/20) and other tap shape of the cell must lie inside
that hole. Only the cell's own shapes are read, so a ring drawn in the parent around several
rectifiers passes for none of them. A ring cut by one 0.005 um grid step has no hole and fails,
and so does a cell that draws none of those layers. On SG13G2 the ring is a substrate tie, and
the devices are read from device diffusion, GatPoly and NWell (see Taps on SG13G2 below).

A ring is a guard ring only when it is tied to its supply, so each of its four sides must also
carry a contact that reaches metal1. A side is the straight run of ring diffusion between two
corners, that is the part of the ring between one edge of its bounding box and the same edge of
the bounding box of its hole, along the hole. A contact that lies wholly in a corner therefore
counts for neither side, and one that reaches a single grid step into a side counts for that
side. A contact counts when its cut overlaps the side and each layer of the chain below overlaps
the one before it, up to metal1:

| Kit | Chain from the tap to metal1 |
|---|---|
| SKY130 | licon (66/44), li (67/20), mcon (67/44), met1 (68/20) |
| SG13G2 | Cont (6/0), Metal1 (8/0) |

A cut that only touches the ring's edge does not overlap it. Each layer is merged before it is
read, so a licon on one side can reach metal1 through the ring's li loop and an mcon on another
side. A ring that surrounds its devices but lacks a contact on some side fails, and the finding
names those sides, for example
`FAIL ring rbb_rectifier: closed tap ring (...) round its devices and well has no contact to metal1 on its left side (...)`.

### End dummies

The units of a `pair_cc_*` or `divider_*` cell are the subcells that it places and that draw
diffusion or poly. They are ordered along the row's longer extent. The first and the last unit
must be dummies, so a cell with fewer than three units or without a closed tap ring fails.

A dummy is a unit whose terminals are all joined to the cell's closed tap ring through the
cell's own contacts and metals (licon, li, mcon, metal1 to metal5 and their vias). A transistor's
terminals are its pieces of diffusion on either side of its gates, and its gates. A resistor's
poly is cut where the resistor marker (66/13) covers its body, so its terminals are its two ends.
`prim::pair_cc` shorts XD1 and XD2 to the ring on a metal1 plate, and `prim::divider` takes both
ends of each dummy to the ring on metal2. Every other unit leaves the cell on its own tracks.
A missing end dummy therefore leaves a working unit at that end of the row, and its terminals are
off the ring. Connections drawn in the parent cell (node 0 of rbb_divider lands on the divider's
ring there) are not read.

### Well taps

The N-well (64/20) of the whole GDS is merged, and each connected well must wholly contain at
least one N-tap, that is tap (65/44) under nsdm (93/44). One of those N-taps must carry a contact
that reaches metal1 through the chain given under Guard rings, so a well whose N-taps are all
without contacts fails with `holds no contacted N-tap`.

### Taps on SG13G2

SG13G2 has no tap layer, so the check derives the tap from Activ (1/0). Activ is first cut at the
edge of pSD (14/0), and a piece that no GatPoly (5/0) overlaps is a tap. Every other piece of
Activ is read as device diffusion, in place of SKY130's diffusion layer.

| Derived layer | Activ pieces |
|---|---|
| N-tap | without pSD, wholly inside NWell (31/0), overlapped by no GatPoly |
| substrate tie | under pSD, not overlapping NWell, overlapped by no GatPoly |
| device diffusion | every other piece, including all that a gate crosses |

The guard ring must therefore be a closed substrate tie, and a well counts as tapped only by an
N-tap, so a tie under pSD inside a well does not count. A GatPoly shape that only touches a tap
leaves it a tap, and one overlapping it by a single grid step turns the whole piece into device
diffusion. Because Activ is cut at the pSD edge first, a tap butted onto a transistor's diffusion
is still a tap. For the ties of rings and N-taps and for the end dummies, contacts (Cont 6/0)
join Activ and GatPoly straight to Metal1. For the end dummies the metals are followed up to
TopMetal2, and a resistor's poly is cut under PolyRes (128/0).

### Tests and fault

`tests/test_layout_invariants.sh` runs the check on small layouts drawn by
`tests/invariant_cases.py` and on the built GDS of both kits. The layouts cover closed, cut and
abutting rings, a ring in the pump around two ringless rectifiers, dividers and pairs with and
without their end dummies (either end, instances written in either order), wells with and without
an N-tap, a renamed rectifier, and missing, unreadable and unknown files. On SG13G2 they add rings
without pSD or with pSD one grid step short, GatPoly touching a ring or one grid step over it,
butted N-taps, N-taps flush with the well edge or one grid step past it, and ties under pSD as a
well's only tap. A GDS in the folder `nokit` must fail.

The ties are tested on the small layouts with a ring contact that only touches the ring from
outside or reaches one grid step onto it, a contact wholly in a corner or one grid step into the
side, and an N-tap without a contact on either kit. They are also tested on copies of each kit's
built rbb_rectifier, made after `make gds`, in which `tests/invariant_plants.py` plants deliberate
test bugs:

| Copy | Expected finding |
|---|---|
| unchanged | PASS |
| every contact of the ring removed | no contact on the bottom, top, left and right sides |
| the contacts of one side removed, for each side in turn | no contact on that side |
| the mcons (SKY130) or the Metal1 (SG13G2) over the ring removed | no contact on any side |
| the contacts of the N-tap removed | the well holds no contacted N-tap |

The small layouts and the copies are checked together in one KLayout process by
`tests/invariant_run.py`, which runs the check in fresh globals for each, as `klayout -b -r`
would, because each KLayout start costs about 2.5 core-seconds. Two of them are also run on
their own, and the batch's output must match theirs. With the GDS built, the whole script costs
23.6 and 25.6 core-seconds in two runs with the ties and their 23 cases, against 25.5 and 27.9
before them (`/usr/bin/time`, commits 8634544 and 296fba8, 2026-12-25).

The sign-off configuration's fault guard_ring_removed deletes the ring's tap and contacts from
the rbb_rectifier cell of `build/gds/sky130/rbb_rectifier.gds` in a copy of the project, and
`make check-layout` must then print
`check_layout: FAIL ring rbb_rectifier: no closed tap ring round its devices and well`.

## SG13G2 rule script

`checks/check_sg13g2_rules.py` measures two groups of SG13G2 layout rules on its own, without
the kit's DRC deck: the latch-up rule LU.b and the spacing of wide metal lines. It reads the whole
GDS, flattened from its one top cell. The rule `make build/gds/sg13g2/CELL.gds` runs it after the
layout invariant check on the cells of SG13G2_CELLS, and a violation fails the rule and removes
the GDS. `make check-sg13g2-rules` runs it on the GDS of SG13G2_CELLS as they lie in `build/gds`
and rebuilds nothing. To check one file, run:

    klayout -b -r checks/check_sg13g2_rules.py -rd gds=build/gds/sg13g2/rbb_pump.gds

| Rule | Layer | Line wider than | Parallel run above | Least space |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 (10/0), Metal3 (30/0), Metal4 (50/0), Metal5 (67/0) | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 (134/0), wide part outside IND (27/0) | 5 um | 50 um | 5 um |

The wide part of a metal is what is left after it is shrunk by half the width threshold and grown
back, as in the kit's deck, so a line exactly at the threshold is not wide. Each metal is checked
against its wide part with KLayout's separation check in projection metrics, and a pair counts
when its facing edges overlap by more than the run threshold. Note that the check runs with
shielding off, because with KLayout's default shielding two wide lines that face each other are
not reported at all (KLayout 0.30.8). The figure of a rule is the least space among the
qualifying pairs closer than twice the rule's space. When there are none, the figure is written
as a comment.

### LU.b

Every point of N+ Activ outside a well must lie within 20 um of a substrate tie. The layers are
derived as in the kit's latch-up deck.

| Derived layer | Shapes |
|---|---|
| PWell | the layout's extent without NWell (31/0), PWell block (46/21) and the 1 nm rim of DigiSub (60/0) |
| N+ Activ | Activ (1/0) without pSD (14/0) or nSD block (7/21), inside PWell |
| substrate tie | Activ under pSD, inside PWell |

An N-tap in NWell is therefore not N+, and pSD Activ in NWell or under PWell block is no tie. The
kit's deck flags an N+ shape only when no part of it comes within 20 um of a tie (the tie grown
40 times by 0.5 um as an octagon). The script asks more, because it measures the Euclidean
distance of every point. Within the horizontal or vertical band of a tie box the distance is the
gap to the box, and outside every band it is the distance to a tie corner. The N+ left outside the
bands grown by the limit is checked against the nearby tie corners at every point where that
distance can peak: its vertices, the crossings of its edges with the bisector of two corners, and
the centres of circles through three corners. The arithmetic is in integers, so the verdict is
exact for Manhattan shapes. `lu_b_max_um` is the largest distance from N+ to its nearest tie,
found by halving and rounded up to the database unit (1 nm).

N+ with no tie in the layout is a violation, one for each N+ area. A GDS without N+ outside NWell
passes LU.b, and its figure is written as a comment. N+ or a tie that is not Manhattan fails, as
does a piece of N+ with more than 100 tie corners in play, which would take too long.

### Output

| Line | Meaning |
|---|---|
| `lu_b_max_um = 3.070` | a figure in um: `lu_b_max_um`, `m1_e_min_space_um` to `m5_f_min_space_um`, `tm2_br_min_space_um` |
| `# m1_e_min_space_um: none, ...` | no N+, or no qualifying pair within twice the rule's space |
| `check_sg13g2_rules: FAIL M1.e: ...` | one violation: the space, run and box of the pair, or the N+ point, its distance and the N+ beyond the ties' reach |
| `check_sg13g2_rules: FILE PASS, ...` | the verdict, PASS or FAIL |

The script exits non-zero on any violation. A missing, empty or unreadable GDS, one with no cell,
with more than one top cell, with no shapes or with nothing on Activ and the metals, a database
unit that does not resolve the rule values (2 nm, for 0.195 um), and a crash of the script fail
with a message.

### Tests

`tests/test_sg13g2_rules.sh` draws 102 small layouts with `tests/sg13g2_rule_cases.py` and
checks them in one KLayout process through `tests/sg13g2_rule_run.py`, each against its verdict,
the rule and count of its violation lines, and one figure computed from the drawn coordinates.
For M1.e, M1.f, M2.e, M5.e, M3.f and TM2.bR the space, the width and the run each lie one grid step
(5 nm) below, at and above the limit. On Metal1 and Metal2 the narrow line sits left, right, below
and above the wide one, and two wide lines face each other. The least of two unequal gaps is
found with the nearer gap on either side. For LU.b, N+ lies 19.995, 20 and 20.005 um from a tie
straight across, on a diagonal (12 and 16 um off the corner) and midway between two ties, and
N+ 20 um across reaches 1 nm or 5 nm past the tie's corner, less than a nanometre too far. Two ties
at unequal distances and two N+ areas at unequal distances are each drawn in both orders. Further
cases put N+ inside a closed tie ring, leave out the tie, and place N+ in a well, or pSD Activ in
a well or under PWell block as the only near tie. The files that must fail are the ones listed
above.

The case compare_case_passes draws a Metal2 neighbour 0.335 um from a wide line, a Metal3 pair
0.41 um apart and an N+ corner 7.345 and 11.28 um off a tie corner (13.4606 um). Its figures must
lie within 5 nm of those drawn. Two deliberate test bugs in `tests/cases/sg13g2_rules` (Metal2
and Metal3 swapped, figures printed in nm) are applied to a copy of the script under `build/`,
and the comparison must then fail. A few cases run the script in a KLayout process of its own, and
`make check-sg13g2-rules` must fail on a layout with a violation and pass on the built GDS.

### Figures of the built cells

Run: `make check-sg13g2-rules` on commit 40537d6 with the script added (not yet committed),
2026-12-25:

| GDS | lu_b_max_um | Wide-metal spacing | Verdict |
|---|---|---|---|
| rbb_rectifier | none, its only devices are PMOS in the well | none, no qualifying pair within twice any rule's space | PASS |
| rbb_pump | 3.070, farthest N+ near (18.960, 9.455) | m5_f_min_space_um = 0.600, none for the other rules | PASS |

The pump's Metal5 pairs are the bottom plates of the MIM units (17.2 um square), 0.6 um apart
within each column and between the two columns, so they meet M5.f with no margin. Each run
costs about 1.9 core-seconds, nearly all of it KLayout's start-up, and the test script 26 to 31
core-seconds in three runs with the GDS built (`/usr/bin/time`, same tree).

