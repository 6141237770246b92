# Layout notes: rbb_rectifier and rbb_pump on SKY130

Built by `make build/gds/rbb_rectifier.gds build/gds/rbb_pump.gds` (Magic Tcl, `layout/make_gds.tcl`);
`.mag` views go to `build/mag`, never committed. Device sizes are read from the schematics
(`cells/*.spice`, through `cell::dev`), so a changed `W`, `nf` or MIM count is drawn as written or
refused with a message; placement coordinates are the scripts' own.

## Primitives

| File | Call | Draws | Returns (boxes in um) |
|---|---|---|---|
| `kits/sky130.tcl` | `kit::get`, `kit::rule`, `kit::via`, `kit::snap` | nothing: device, generator and layer names, contacts, placement rules | |
| `prims/mos.tcl` | `prim::mos NAME nfet/pfet W L NF X Y ?col0?` | the kit generator's cell (finger width W/NF, no guard ring), via1 and a metal2 bar on the even columns' top ends (a) and the odd columns' bottom ends (b), metal1 gate bars joined by a strap left of column 0 | `a b g cols box well` |
| `prims/mim_array.tcl` | `prim::mim_array NAME N W L X Y ?bottom?` | one generator column of N units, plates strapped on metal4 by the generator; checks the units' pitch against the kit | `top bot m3 mim box` |
| `prims/tap_strip.tcl` | `prim::tap_strip n/p X1 Y1 X2 Y2 ?WELL? ?END?` | tap diffusion, a contact row, li, mcons and a metal1 stripe (N-well around it if asked) | `m1 li diff` |
| `prims/guard_ring.tcl` | `prim::guard_ring n/p X1 Y1 X2 Y2` | a closed ring of four tap stripes outside the box, li and metal1 all round | `outer inner m1 bottom top left right` |

The cells call only these (`cell::mos` in `make_gds.tcl` hands `prim::mos` the schematic's sizes)
and `draw::` (plain `box`/`paint`/`label` in um, also in `make_gds.tcl`).
A and B of a transistor are drain or source at will: LVS permutes them.

## rbb_rectifier (18.82 x 11.2 um at commit c0981bf)

| Region, bottom to top | What |
|---|---|
| ring | substrate tap ring, VSS, 0.5 um outside the well |
| N-tap stripe | net NW, under the NW rail (m3, 0.8 um), joined by via stacks |
| rail m3 | VNW (1.0 um) |
| devices, one N-well (NW) | XMW1 (W 24, nf 6), XMO (W 16, nf 8), XMW2 (W 24, nf 6), left to right, each placed by its column 0 with 1.3 um between the devices' extents, so any sizes the schematic gives line up |
| rails m3 | FLY, GATE (0.8 um), above the ring, across the whole cell |

XMO: bar a FLY (up), bar b VNW (down), gate up to GATE. XMW1: a FLY, b NW, gate down to VNW.
XMW2: b VNW, gate up to FLY; its NW bar runs round its right side to the NW rail, because the
three D/S pairs form a ring of three nets that can't all split top/bottom.

## rbb_pump (72.06 x 76.6 um at commit c0981bf)

| Region | What |
|---|---|
| left edge | VSS spine (m2, 3 um) to every tap stripe and both rectifier rings; VNW spine (m2, 2 um) joining the rectifiers' VNW rails; PHA, PHB and VDD (m3, 2 um) enter here |
| bottom left | drivers: NMOS row over the VSS tap stripe, PMOS row in the VDD well under its N-tap stripe and the VDD rail; branch A left, B right; each inverter a column, PMOS over NMOS (second stage W 3 nf 2 over W 1.5 nf 1; a one-finger NMOS's output bar gets a metal2 jog); DA, DB on metal2, PHx and Bx on two metal3 tracks between the rows |
| middle left | refill NMOS XMNA, XMNB: sources down to the VDD rail, drains and gates up to the FA and FB rails (m3) over their tap stripe |
| top left | XRA, then XRB (each its own well NWA, NWB and VSS ring; wells checked against kit rule `well_s` when drawn) |
| channel | four metal4 lines BB, FB, BA, FA; every metal3 stub ends on its line with a via3 |
| right | XCA, XCB: columns of 4 units (from the schematic's m); plates leave the bottom ends on metal4, nested FA, BA, FB, BB downwards, so no two cross; non-MIM metal3 stays 1.34 um (capm.11) and more from the capacitors |

Top-cell labels: ports PHA PHB VNW VDD VSS (port order 1 to 5), and FA FB BA BB (metal4), NWA NWB (metal3).

## Figures

Run: `bash .ci/run` on a fresh clone of commit c0981bf beside the project, HOME empty, which runs
`make test` and so `signoff run signoff/rbbgen_sky130.toml` (signoff 1.6c), 2026-12-25:

| Cell | drc | lvs | pex | area_um2 | wiring_fF |
|---|---|---|---|---|---|
| rbb_rectifier | pass (KLayout deck and Magic full rules) | pass | pass | 210.78 | 47.68 |
| rbb_pump | pass (KLayout deck and Magic full rules) | pass | pass | 5519.8 | 395.71 |

The extracted netlist keeps the ports `PHA PHB VNW VDD VSS` and the probed nets fa fb ba bb nwa nwb,
which the pump bench reads after extraction (`signoff extract signoff/rbbgen_sky130.toml rbb_pump`
writes it to `build/extracted/rbb_pump.spice`). The pump's figures after extraction are in
doc/pump.md. The first drawing (commit 5e38312, well switches W 2, second driver W 12/6) measured
150.64 and 5108.5 um2 with 27.1 and 361.2 fF of wiring.
