# sourcewell

An open reverse-body-bias generator for low-voltage SRAM. In standby (EN high) the block pumps
the N-well of an SRAM array (VNW) to 1.5 x VDD, so the array's PFETs see a reverse body bias and
leak less; with EN low, VNW is tied to VDD. It is drawn from one Magic Tcl primitive library on
two kits under `$PDK_ROOT`:

| Kit | VDD | Devices | State |
|---|---|---|---|
| SKY130 (sky130A) | 1.2 V | nfet_01v8, pfet_01v8, pfet_01v8_lvt, res_xhigh_po, cap_mim_m3_1 | pump, rectifier, divider, comparator and the 8x8 array (sram8x8, with its reduced well load sram8x8_well) drawn and signed off after extraction at the locked corners and sf_cold; the pump's rows also hold over the whole temperature and supply range, while the reduced well load misses there (range row well_load_match_range) and stands on signoff/pending with the rest |
| SG13G2 (ihp-sg13g2) | 0.9 V | sg13_lv_nmos, sg13_lv_pmos, cap_cmim | pump and rectifier drawn from the same primitives and cell scripts and signed off after extraction; the rest on signoff/pending |

The plan is the architecture document of the project (kept beside the repository as shared/), the
specification is `signoff/*.limits.toml` (locked copies, never edited), and what is not built or
not met yet is listed, one row each with its reason, in `signoff/pending`.

## Set-up commands

Two commands, from the repository root:

    make signoff    # builds every GDS of both kits and runs `signoff run` on each kit's configuration
    make test       # the project's own tests, then the same two sign-off runs

Both need the machine's tools: `magic`, `netgen`, `klayout`, `ngspice`, `tclsh`, and the tool
`signoff`, which the project needs and does not contain. `signoff` judges the design (DRC, LVS,
extraction and every specification row re-simulated on the extracted netlists over the corners).
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on `signoff/pending`. The make targets fail when either kit's run fails.

## Layout of the repository

| Path | What |
|---|---|
| `cells/sky130/`, `cells/sg13g2/` | one SPICE subcircuit a cell per kit, ports in a fixed order with VDD and VSS last |
| `kits/sky130.tcl`, `kits/sg13g2.tcl` | the per-kit tables, with the same keys: device, layer and generator names, contacts, unit sizes, placement rules |
| `prims/` | Magic Tcl primitives (mos, pair_cc, divider, mim_array, guard_ring, tap_strip); they read only the kit table |
| `layout/` | Magic Tcl cell layouts, calling only the primitives; `make_gds.tcl` writes `build/gds/KIT/CELL.gds`, and `add_extblock.py` (KLayout) adds the EXTBlock that Magic leaves out of an SG13G2 GDS |
| `checks/` | the project's own layout checks (KLayout): `check_layout.py` checks guard rings, end dummies and well taps, and `check_sg13g2_rules.py` measures LU.b and the wide-metal spacing rules on SG13G2 |
| `benches/` | ngspice decks; each prints its figures as `name = number` under the specification's names (`leakage_post.py` sums the leakage bench's device tables, and `corner_point.py` gives the `--at` options that hold `signoff sim` at one corner's own temperature and supply, so that the range rows add no sweep) |
| `analysis/` | the pump's hand analysis (`pump_sizing.tcl`), the fitted device numbers and the measured drive edges it reads per kit (`make analysis/sky130_devices.tcl` or `analysis/sky130_edges.tcl`, and the same for sg13g2, remake them); `reduce_well.py`, which writes `cells/sky130/sram8x8_well.spice` from the extracted array (`make cells/sky130/sram8x8_well.spice`) |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | the project's own tests and the planted faults |
| `doc/` | the pump (`pump.md`, `pump_sizing.md`), the divider and comparator (`comparator.md`), the array (`array.md`), the layout notes and the layout checks (`layout.md`, `layout_checks.md`), the corner crossings (`crossings.md`), the compute budget (`compute.md`), the design reviews' findings and what covers each (`design_review.rst`) |
| `studies/` | sweeps and attempts that edit copies of the cells (never the product), and the corner crossings of every built cell (`bash studies/corner_crossings.sh all -j N`, doc/crossings.md), with their results in `studies/results/` |
