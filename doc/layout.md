# Layout notes: the cells on SKY130 and SG13G2

Built by `make build/gds/sky130/CELL.gds` (Magic Tcl, `layout/make_gds.tcl`); `.mag` views go to
`build/mag`, never committed. The GDS is written before Magic's own DRC run, because after a
full-rule check Magic's GDS writer drops the URPM layer of res_xhigh_po, and the resistors then
read back as generic poly resistors. Device sizes are read from the schematics
(`cells/*.spice`, through `cell::dev`, which also gives an instance's model), so a changed `W`,
`nf` or MIM count is drawn as written or refused with a message; placement coordinates are the
scripts' own. Each GDS of the sign-off cells is then checked by the layout invariant check (Layout checks).

## Primitives

| File | Call | Draws | Returns (boxes in um) |
|---|---|---|---|
| `kits/sky130.tcl`, `kits/sg13g2.tcl` | `kit::get`, `kit::has`, `kit::rule`, `kit::via`, `kit::snap` (defined once in `make_gds.tcl`) | nothing: device, generator and layer names, contacts, placement rules, and the front-end rules of the hand-drawn bit cell | |
| `prims/mos.tcl` | `prim::mos NAME nfet/pfet/pfet_lvt W L NF X Y ?col0? ?FLIP?` | the kit generator's cell (finger width W/NF, no guard ring), via1 and a metal2 bar on the even columns' top ends (a) and the odd columns' bottom ends (b), metal1 gate bars joined by a strap beside column 0; with FLIP 1 the mirror image (column 0 rightmost, strap right of it) | `a b g cols box well` |
| `prims/pair_cc.tcl` | `prim::pair_cc NAME nfet/pfet W L NF X Y ?up/down?` | a common-centroid pair D A B B A D of generator units in its own cell NAME, inside a tap ring, with a crossing pair of metal3 tracks for each terminal (see below) | `da ga sa db gb sb body vss ring axis units box` |
| `prims/mim_array.tcl` | `prim::mim_array NAME N W L X Y ?bottom?` | one generator column of N units, plates strapped by the generator (on SKY130 both on metal4; on SG13G2 the top plates on TopMetal1 over the units' centres and a Metal5 strap of its own along the bottom plates' right edge); checks the units' pitch against the kit (L + 1.6 um on SKY130, L + 1.8 um on SG13G2) | `top bot toplayer botlayer plate mim box` |
| `prims/mim_array.tcl` | `prim::mim_column N W L` | nothing: the generator's column cell and its rectangles, so that a cell can size a column before placing it | `{cell rects}` |
| `prims/divider.tcl` | `prim::divider NAME KIND L SLOTS X Y` | a row of the kit's resistor units (res_xhigh_po or rppd) with end dummies in its own cell NAME, series links, substrate ring (below) | `box node,S,K vss ring,SIDE` |
| `prims/tap_strip.tcl` | `prim::tap_strip n/p X1 Y1 X2 Y2 ?WELL? ?END?` | tap diffusion, a contact row, li, mcons and a metal1 stripe (N-well around it if asked) | `m1 li diff` |
| `prims/guard_ring.tcl` | `prim::guard_ring n/p X1 Y1 X2 Y2` | a closed ring of four tap stripes outside the box, li and metal1 all round | `outer inner m1 bottom top left right` |

The cells call only these (`cell::mos` in `make_gds.tcl` hands `prim::mos` the schematic's sizes)
and `draw::` (plain `box`/`paint`/`label` in um, also in `make_gds.tcl`).
A and B of a transistor are drain or source at will: LVS permutes them.

## Two kits

The same primitives and cell scripts draw rbb_rectifier and rbb_pump on both kits. `make`
builds `build/gds/sky130/CELL.gds` with Magic's sky130A technology and `build/gds/sg13g2/CELL.gds`
with ihp-sg13g2, and `layout/make_gds.tcl` sources `kits/$KIT.tcl` and reads the sizes from
`cells/$KIT/CELL.spice` (SG13G2's `w=16u ng=8` is read as W 16 um in 8 fingers). Both kit
tables have the same keys; an entry that a kit lacks, or that no cell draws on it yet, is
empty, and `kit::get` or `kit::rule` refuses it by name.

| Key | SKY130 | SG13G2 | Used by |
|---|---|---|---|
| `li`, `mcon` | locali, viali | none: contacts land on Metal1 | `prim::tap_strip` paints li and mcons only where the kit has them; `prim::mos` takes the contact itself as column metal |
| `stack` | li mcon m1 via1 m2 via2 m3 via3 m4 | m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 | `draw::stack`, which also pads each metal between two contacts to that metal's least area (`m1_area` to `m5_area`): a square, or a bar as high as the contacts' pads where a square would crowd the tracks beside it (the comparator's stacks) |
| `mimp`, `mimb`, `mimt` | m3, m4, m4 | m5, m5, m6 | `prim::mim_array` (plate layer, bottom and top strap layers); `rbb_pump` brings each strap down to metal4 with a stack where it turns |
| `gen,mos` | none | `viasrc 0 viadrn 0 viagate 0` | the generator's own vias are left out, because `prim::mos` draws its own via1 bars |
| `well_s`, `well_tap_in` | 1.27 (nwell.2a), 0.18 | 1.8 (NW.b1), 0.24 (NW.e) | wells of different nets, N-tap inside its well |
| `metal_s`, `m2_area`, `m3_area` | 0.14, 0.0676, 0.24 | 0.24 (M2.e), 0.144, 0.144 (Mn.d) | gate strap clearance in `prim::mos` (at least 0.2 um), stack pads |
| contacts `via1` to `via4` | 0.26 to 0.32 um boxes | 0.2 um boxes (0.19 um cut), 0.045 um reach for the 0.05 um endcap | `draw::via` |
| `via5` (TopVia1) | none | 0.62 um box, TopMetal1 pad of 1.64 um (TM1.a) | the top-plate stack of `rbb_pump` |
| `pair_gap`, `pair_track_w`, `pair_track_pitch`, `pair_track_gap`, `pair_ring_gap` | 0.42, 0.4, 0.8, 0.4, 0.4 | the same, which clear Act.b, M3.a, M3.e and pSD.d | `prim::pair_cc` (unit spacing, metal3 tracks, ring clearance) |
| `dev,res_*`, `gen,res_*` (`res_narrow`, `res_medium`, `res_wide`) | res_xhigh_po_0p35, 0p69, 1p41 | rppd | `prim::divider`, and `rbb_divider` finds its kind from the schematic's model (and W where the kind sets one) |
| `param,res_*` | none | `w` 0.5, 1 or 2 um, with `bar 0` (CntB.h1) and `vias 0` | the generator's parameters of each kind; the divider draws its own via1 on the unit ends |
| `res`, `resc` | xpolyres, xpolycontact | ppolyres, polycont | body and contacts of the units |
| `res_ring_s`, `res_track_s` | 0.6, 0.28 | 0.6 (Rppd.d and EXTB.c), 0.24 | the divider's ring and link tracks |

Placement that depends on a rule reads it from the table, for example the second capacitor
column of `rbb_pump` keeps `mim_m3_s` between the bottom plates (and 0.5 um more from the
capacitors where the plates reach less far past them), and the driver's tap stripes keep
`well_tap_in` inside their well. With these, the SKY130 GDS of rbb_rectifier and sram8x8 is
the same as before the second kit was added (`strmxor` against the build of commit f575fb4: no
differences, 2026-12-25). Three SKY130 cells changed on purpose: rbb_pump, whose refill risers
land 0.6 um up the VDD rail to clear the drivers' risers (commit e941c48), and rbb_comparator
and rbb_divider, whose via stacks now take their metal3 pads from `draw::stack` (a 0.635 x
0.38 um bar and a 0.49 um square, for the 0.24 um2 of m3.6). All three pass DRC and LVS in
`signoff run signoff/rbbgen_sky130.toml`, and both SG13G2 cells pass the kit's KLayout DRC deck
and LVS in `signoff run signoff/rbbgen_sg13g2.toml`. The pair and the divider build on SG13G2
too, in test cells that pass the kit's DRC deck.

Magic writes rppd without its EXTBlock layer (111/0), which the kit's rules ask for 0.18 um
round the resistor's poly (Rppd.d). The rule `make build/gds/sg13g2/CELL.gds` therefore runs
`layout/add_extblock.py` on every SG13G2 GDS that Magic writes, before the layout invariant
check. The script finds each rppd body (PolyRes under pSD and SalBlock, without the nSD of
rhigh) and adds EXTBlock into the top cell over the whole poly of that resistor, grown by
0.18 um. Gaps narrower than 0.31 um (EXTB.b) between two such areas are filled. A GDS without
rppd, or with its EXTBlock already in place, is left as it is. A missing, empty or unreadable
GDS, or one with more than one top cell, fails the rule. `tests/test_add_extblock.sh` runs the
script on small layouts drawn by `tests/extblock_cases.py`.

## rbb_rectifier (22.02 x 11.2 um at commit a871471; 18.82 x 11.2 um before the mend)

| Region, bottom to top | What |
|---|---|
| ring | substrate tap ring, VSS, 0.5 um outside the well |
| N-tap stripe | net NW, under the NW rail (m3, 0.8 um), joined by via stacks |
| rail m3 | VNW (1.0 um) |
| devices, one N-well (NW) | XMW1 (W 24, nf 6), XMO (W 16, nf 8), XMW2 (W 24, nf 6), left to right, each of the kind that its model names (pfet_lvt at L 0.35 on SKY130, pfet on SG13G2), each placed by its column 0 with 1.3 um between the devices' extents, so any sizes the schematic gives line up |
| rails m3 | FLY, GATE (0.8 um), above the ring, across the whole cell |

XMO: bar a FLY (up), bar b VNW (down), gate up to GATE. XMW1: a FLY, b NW, gate down to VNW.
XMW2: b VNW, gate up to FLY; its NW bar runs round its right side to the NW rail, because the
three D/S pairs form a ring of three nets that can't all split top/bottom.

## rbb_pump (75.26 x 76.6 um at commit a871471; 72.06 x 76.6 um before the mend)

| Region | What |
|---|---|
| left edge | VSS spine (m2, 3 um) to every tap stripe and both rectifier rings; VNW spine (m2, 2 um) joining the rectifiers' VNW rails; PHA, PHB and VDD (m3, 2 um) enter here |
| bottom left | drivers: NMOS row over the VSS tap stripe, PMOS row in the VDD well under its N-tap stripe and the VDD rail; branch A left, B right; each inverter a column, PMOS over NMOS (second stage W 3 nf 2 over W 1.5 nf 1; a one-finger NMOS's output bar gets a metal2 jog); DA, DB on metal2, PHx and Bx on two metal3 tracks between the rows |
| middle left | refill NMOS XMNA, XMNB: sources down to the VDD rail, drains and gates up to the FA and FB rails (m3) over their tap stripe |
| top left | XRA, then XRB (each its own well NWA, NWB and VSS ring; wells checked against kit rule `well_s` when drawn) |
| channel | four metal4 lines BB, FB, BA, FA; every metal3 stub ends on its line with a via3 |
| right | XCA, XCB: columns of 4 units (from the schematic's m); plates leave the bottom ends on metal4, nested FA, BA, FB, BB downwards, so no two cross; non-MIM metal3 stays 1.34 um (capm.11) and more from the capacitors |

Top-cell labels: ports PHA PHB VNW VDD VSS (port order 1 to 5), and FA FB BA BB (metal4), NWA NWB (metal3).

## prim::divider

`prim::divider NAME KIND L SLOTS X Y` draws one row of unit resistors from the kit's
resistor generator (KIND res_narrow, res_medium or res_wide, see Two kits) in a Magic cell named NAME, and
places it as instance NAME with the lower-left corner of its extent at (X, Y). L is one length
for every unit, or a list of one length a slot. Each unit is the generator's cell of its own, at
the generator's row pitch, and its instance is named by its string and number (N5), a dummy by
its slot (dummy1). SLOTS lists the row from left to right. A slot is the word `dummy` or
`{STRING K}`, unit K of STRING, which runs from node K-1 to node K of that string. Both end slots
must be dummies, and every unit 1 to n of a string must appear exactly once.

Every unit end has a via1 and a metal2 riser. Node 0 and the even nodes are at the row's bottom
end and the odd nodes at its top end, so unit K meets unit K+1 on one side, on a metal1 track
between the row and the substrate ring. Overlapping links get tracks of their own, so you can
give the units in any order. Each node leaves the array on the riser of unit K (node 0 on
unit 1's), which crosses the ring and ends 0.6 um past it. A dummy has both ends on the ring.

| Key | Box (um, in the calling cell) |
|---|---|
| `box` | extent of the array, the ring and the node risers |
| `node,S,K` | metal2 end of node K of string S outside the ring, 0.32 x 0.6 um: bottom edge for even K (node 0 included), top edge for odd K |
| `vss` | metal1 of the ring's bottom side (the dummies and the resistors' body) |
| `ring,bottom` `ring,top` `ring,left` `ring,right` | metal1 of each side of the ring |

Under a node box the riser crosses the ring's metal1, so you should join a node on metal2 or go
up with via2 there. The call is refused, with a message that names it, for a KIND that is not a
res_* entry of the kit table, an L that the generator would change (below 0.5 um), a slot of
neither form, a missing or repeated unit, an end slot that is not a dummy, a list of lengths that
does not match the slots, and a cell NAME that exists already. Note that on SKY130 at L = 0.5 um the generator draws a 0.34 um body, which Magic's DRC
flags (P+ poly.1a); from L = 1 um the array is clean. On SG13G2 the least L is also 0.5 um.

## rbb_divider (53.51 x 185.04 um)

| Region | What |
|---|---|
| middle | `divider_rbb_divider`: 15 units and 2 dummies of res_xhigh_po_1p41 (model and each unit's L, 169.25 um, from the schematic) in a substrate ring (VSS) |
| left | XCNT (10 units) over XCNB (6), 6 x 6 um MIM columns with their top plates (TAPN) strapped through; XCNB's bottom plates go straight across to the ring's left side |
| right | XCDT (20) over XCDB (2), top plates (TAPD) strapped through; XCDT's bottom plates leave on the right and run down and under the array to VDD, XCDB's run under the pair to the ring's right side |
| top | metal4 lines: VNW and TAPD, with TAPN above them; each tap rises on metal2 from its node straight to its line |
| bottom | VDD line (metal4) under the array; node 0 of both strings lands on the ring with a via1 |

The unit order between the dummies follows N D N N D N D N D N D N N D N:

| Slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | N1 | D1 | N9 | N6 | D2 | N5 | D6 | N4 | D5 | N3 | D4 | N7 | N8 | D3 | N2 |

N's lower leg (N1 to N5) holds the centre slot and the pairs 1/15 and 6/10, its upper leg the
pairs 3/13 and 4/12, so both legs are centred and spread about alike. D's upper leg is the single
unit D6 next to the centre. N5 and N6, and D5 and D6, are close together, so the taps' links are
short, and the tap capacitors sit on the side of their tap. Every resistor must have one model
(mult 1), and the two columns of a pair one W; the layout refuses anything else, as it refuses a
column of fewer than 2 units. Each unit is drawn with its own L from the schematic, so the
planted fault that lengthens one unit reaches the layout and the extracted netlist.

Ports: VNW 1, TAPN 2, TAPD 3, VDD 4 (metal4 lines), VSS 5 (metal1 of the ring).

After extraction TAPN carries 73 fF of wiring (40 fF to VNW, 31 fF to VSS) and TAPD 98 fF
(77 fF to VDD, 18 fF to VSS), most of it the capacitors' own metal4 strapping. The divider bench
measures the compensation with this wiring in place (doc/comparator.md).

## prim::pair_cc

The pair is drawn in a cell of its own, named by the caller, so that a layout check can find it.
Each of the six units is the generator's transistor of the same W, L and finger count; the two
end dummies and the tap ring are on the body's net (VSS for nfet, the well for pfet). Each
terminal of A and B has two metal3 tracks across the whole extent, drains and gates on the side
that you name (up or down) and sources on the other. Left of the centre line A takes the track
nearer the row and B the farther one; right of it they swap, and they cross on the centre line
(A on a metal3 jog, B over it on metal4). Every net therefore has one near and one far riser and
crosses the other once, and A leaves the left edge at the height where B leaves the right edge,
so that your cell can route A and B as mirror images. The returned boxes are those track ends.

The pair refuses a kind other than nfet or pfet, a size that the generator would change, a
finger whose two via1 pads would come closer than the kit's `metal_s` (W 0.42 at L 0.15 on
SKY130, for example), a finger whose column metal1 with its via1 pad would cover less than the
metal1 area rule (W 0.45 at L 0.5 on SG13G2), and several fingers at a length where the
generator contacts each gate at one end only.

## rbb_comparator (24.36 x 98.69 um)

The cell is mirrored about one vertical axis, with the DN, SP and RP side on the left. Only
these differ between the sides: XM0's gate strap and the CLK riser (left of the axis), the
heights of the tracks that cross the axis, the supply spines and the output tracks of the
buffers and the NOR latch.

| Region, bottom to top | What |
|---|---|
| under the array | VDD (metal3) into LN1 and LP1; TAIL (metal3) out of T1, up on two metal4 lines at x = +-3 um over the array to the preamplifier's source tracks |
| array | `divider_rbb_comparator` (prim::divider, res_narrow), slots dummy, LN5 LP1 LN4 LP2 T2 LN3 T1 LP3 T3 LN2 LP4 LN1 LP5, dummy: LN's and LP's unit K at mirror slots, DN and DP at the outer slots, T's far end tied to the array's ring |
| preamplifier | `pair_cc_preamp`, drains and gates facing the array; DN and DP come up from the array's outer slots, under the pair and up both sides on metal4 to its drain tracks and on to the latch pair's gate tracks |
| latch | `pair_cc_latch` (A = XM4, so that DN drives the left), XM6 and XM5 beside it on its drain tracks; XM0 over it on the source tracks; SP and SN rise on metal4 between the pair's units to the precharge devices |
| PMOS row | XM8, XM10, XM12 left and XM7, XM9, XM11 right in one well between a VSS and a VDD stripe; the low-Vt pair is outermost, about 1 um of diffusion from the other PMOS; RP and RN each join their drains on a track and cross to the other side's gate line at equal length; CLK on one track across the precharge gates |
| top rows | buffers and NOR latch as PMOS-over-NMOS columns (buffer, NOR on RB/SB, NOR on OUTN/OUTP), NMOS over a VSS stripe, PMOS under a VDD stripe |
| edges | VSS spine (metal4) left and VDD spine right at x = +-11.6 um, tied to every ring and stripe; INP and INN leave the left and right edges on metal3; CLK, OUTP and OUTN reach the top on metal4 |

Top-cell labels: ports INP INN CLK OUTP OUTN VDD VSS (port order 1 to 7), and DN DP TAIL SP SN
(metal4), RP RN (metal3) and LT (metal2), which the benches probe after extraction.

## sram8x8 (29.12 x 26.95 um)

The array holds 64 instances of the bit cell `sram6t`, 8 rows by 8 columns at a pitch of 2.54 x
3.08 um, so the array itself measures 20.32 x 24.64 um. Odd rows are placed upside down, so rows
2p and 2p+1 meet at their PMOS and share one N-well, and rows 2p+1 and 2p+2 meet at their word
lines. Cell row r sits in array row r, counted from the bottom, and column c from the left.

The bit cell is drawn in diffusion, poly and li by the layout script, with no generator. Its
x and y coordinates are computed from the schematic's sizes (`XPU1`, `XPD1`, `XPG1` and their
twins) and the front-end rules in the kit table, so other sizes are drawn as given. Pull-down
W 1 and 1.26 um, access W 0.5 um and pull-up W 0.84 um were tried this way (Magic's DRC count in
`make build/gds/sky130/sram8x8.gds` on edited schematics, not kept) and came out clean
in Magic's rules. The script refuses two halves of unequal size, more than one finger, pull-up
and pull-down gates of different L (one poly line gates both) and an access device wider than
the pull-down.

| Region of the bit cell, bottom to top | What |
|---|---|
| word line | poly (0.2 um) along the bottom edge, with both access gates rising from it |
| NMOS | one diffusion, BL PG1 Q PD1 SL PD2 QB PG2 BLB from left to right, 0.42 um tall under the access gates and 0.84 um under the pull-downs; BL and BLB rise to metal2, SL to a metal1 line across the cell |
| cross-coupling | each inverter's gate carries a poly contact pad in the gap between the two gates; li joins Q to the pad of PD2 and QB to the pad of PD1 on two tracks, and each storage node's li strip jogs outwards to pass the other node's pad |
| PMOS | Q PU1 VDDA PU2 QB in the N-well; VDDA rises on li to a metal1 line on the top edge, which the mirrored row shares |
| bit lines | BL and BLB on metal2 (0.2 um) over the whole cell height |

| Region of sram8x8 | What |
|---|---|
| left | word line contacts (poly to metal2), 0.6 um apart in x where two rows' word lines meet; metal2 stubs out over the ring; an N-tap stripe (`prim::tap_strip`) in each row pair's well, under the VNW spine (metal3) |
| middle | the 8 x 8 array; one metal3 line across each row pair joins its two taps |
| right of the array | VDDA spine (metal2) taking each row pair's supply line; a second N-tap stripe in each well, its well joined to the array's; SL spine (metal2) taking every row's source line |
| right | footer `XMF` (W 8, nf 4) and clamp `XMC` (W 1) above it, kit generator devices through `cell::mos`; sources to the ring on metal2, drains to the SL spine, the clamp's gate on its drain, ACT out on metal3 |
| ring | `prim::guard_ring p` (VSS) round everything; the bit lines cross its top side, the word lines its left side, VDDA and VNW its bottom side |

Each well has a tap at both ends because Magic's full rules ask for every P-diffusion within
15 um of an N-tap (LU.3), and the array is 20.3 um wide. The wells hold only the array's PMOS,
and the footer and clamp rely on the ring for their substrate ties. Across the array each word
line is poly only, about 21 um or 100 squares. The sign-off extraction keeps parasitics "c", so
the extracted netlist carries no word line resistance.

| Port | Index | Layer and place |
|---|---|---|
| WL0 to WL7 | 1 to 8 | metal2, left edge |
| BL0 to BL7, BLB0 to BLB7 | 9 to 24 | metal2, top edge |
| ACT | 25 | metal3, right edge |
| VNW | 26 | metal3 spine, bottom edge |
| VDDA | 27 | metal2 spine, bottom edge |
| VSS | 28 | metal1 of the ring |

SL is labelled on its spine (metal2), so that benches can probe `v(xdut.sl)` after extraction.
After extraction (`signoff extract signoff/rbbgen_sky130.toml sram8x8`, commit d70f241,
2026-12-25) VNW carries 45.65 fF of wiring: 22.22 fF to VSS (mostly the wells' own area
capacitance in Magic's rules), 5.63 fF to VDDA, 5.29 fF to the bit lines, 9.2 fF to the 128
storage nodes and the rest to SL and the word lines. SL carries 38.87 fF, VDDA 28.73 fF, each
bit line about 5.4 fF and each word line about 5.7 fF.

## Build input checks

`tests/test_layout_build.sh` copies the tracked tree into a scratch folder for each case, makes
one edit (a schematic, the kit table, a missing file, or a one-line test cell that calls a
primitive at its limit) and runs the build. A bad input passes when the build exits non-zero,
leaves no GDS and gives the scripts' message for it, and a good input when it writes a non-empty
GDS. "Just past" a limit is the next 0.005 um grid step. The limits, from the kit tables and the
primitives (the generators' own minimums, which prim::gencell does not let them clamp):

| Item | SKY130 | SG13G2 |
|---|---|---|
| tap width | 0.53 um | |
| MIM side | 2 to 30 um, columns of 2 units or more | |
| MOS finger | W at least 0.42 um, L at least 0.15 um (pfet_lvt 0.35 um) | L at least 0.13 um |
| common-centroid pair (prim::pair_cc) | nfet or pfet only | finger at least 0.455 um wide at L 0.5 (metal1 with its via1 pad meets M1.d, 0.09 um2) |
| resistor unit length | res_xhigh_po 0.5 um | rppd 0.5 um |
| sram8x8 bit cell | both halves alike, one finger, one L for each inverter's two gates, access device no wider than the pull-down | |

A device's kind (nfet, pfet, pfet_lvt) comes from its model in the schematic, and a model that
the kit table lacks stops the build. Every SG13G2 GDS goes through the EXTBlock step of the
Makefile. The test runs 115 cases, about 112 Magic runs of 1 to 3 s each, one after another.

## Figures

Run: `signoff run signoff/rbbgen_sky130.toml -j 6` (signoff 1.6c) on commit a7441b5, 2026-12-25:

| Cell | drc | lvs | pex | area_um2 | wiring_fF |
|---|---|---|---|---|---|
| rbb_rectifier | pass (KLayout deck and Magic full rules) | pass | pass | 210.78 | 47.67 |
| rbb_pump | pass (KLayout deck and Magic full rules) | pass | pass | 5519.8 | 395.71 |
| rbb_divider | pass (KLayout deck and Magic full rules) | pass | pass | 9901.5 | 264.02 |
| rbb_comparator | pass (KLayout deck and Magic full rules) | pass | pass | 2404.1 | 158.93 |
| sram8x8 | pass (KLayout deck and Magic full rules) | pass | pass | 784.78 | 212.82 |

With the low-threshold rectifier (doc/pump.md, Forward bias: cause and mend) rbb_rectifier
measures 246.62 um2 with 53.10 fF of wiring and rbb_pump 5764.9 um2 with 407.6 fF, both passing
drc, lvs and pex (run R of doc/design_review.rst, `signoff run signoff/rbbgen_sky130.toml -j 7`
on the tree of commit 1eff5e2, 2026-12-25). The other cells are unchanged.

The sram8x8 row comes from `signoff run signoff/rbbgen_sky130.toml -j 6` (signoff 1.6c) on
commit 7b99dc8, 2026-12-25 (the same figures as the first run of the drawn cell, before its
merge). In that run the four other cells gave the figures above unchanged.

After extraction the comparator's DP and DN each carry 16.22 fF in total, RP 11.83 fF and RN
11.97 fF, SP and SN 6.80 fF (`signoff extract` on the same tree). The extracted netlists keep
the schematic's port order and the probed nets that the benches read: fa fb ba bb nwa nwb of
rbb_pump, and dp dn tail rp rn sp sn lt of rbb_comparator. The pump's figures after extraction
are in doc/pump.md, the divider's and comparator's in doc/comparator.md. The pump's first
drawing (commit 5e38312, well switches W 2, second driver W 12/6) measured 150.64 and 5108.5 um2
with 27.1 and 361.2 fF of wiring.
