# Design review: where each finding is answered

One row for each finding DR-1 to DR-12 of the design review of the plan. A finding whose part
is not built yet names its row on `signoff/pending`; this table is updated as parts land.

| Finding | Subject | Answered by | State |
|---|---|---|---|
| DR-1 | compute budget short by ten times | the pump's share: doc/compute.md, first rows (core-seconds per simulated us of the extracted pump at tt, number of pump runs, whole CI time); the array's share: the whole extracted sram8x8 runs only in the pattern, leakage and well-load benches (doc/compute.md gives their cost), and the top benches will hang sram8x8_well on VNW, which charged the well 1.13 % slower than the whole array at tt (row well_load_match, at most 2 %; doc/array.md, run A); the top block's row is `design:budget:top_block` | pump and array shares answered; top block pending |
| DR-2 | SKY130 pump threshold-limited at ss_cold | rows pump_iout and pump_packet of signoff/rbbgen_sky130.toml, passing at every corner after extraction (`signoff run`, c6a0e50: 8.27 uA at ss_cold, 6.28 mV at ff_hot; doc/pump.md); the hand analysis with the floor max(VNW + IR, VDD + \|Vtp\|) (analysis/pump_sizing.tcl) against the schematic at ss_cold in tests/test_hand_vs_sim.sh, which misses 15 % (3.06 against 9.13 uA: the refill stops below VDD and the transfer runs during the edge) and is a listed miss in tests/misses; gate and drain-source voltages measured by the row pump_stress (at most 1260 mV, passing: 1147.7 mV at ff_hot) | rows answered; hand comparison a listed miss |
| DR-3 | accuracy budget halved a one-sided ripple | regulation bench with the packet count per trip: `design:bench:regulation`; the pump's share of the packet train is the row pump_packet (at most 7.5 mV) | pump share answered; rest pending |
| DR-4 | tap capacitance delays the loop | both dividers compensated in rbb_divider (MIM units across each leg, R_top C_top = R_bottom C_bottom with the comparator's input counted in the bottom legs); row divider_lag on the divider bench, which holds the idle comparator on the taps: 0.7 ns at every corner after extraction against 50 (doc/comparator.md, run A); the comparator's clocked kickback on the taps in studies/results/comparator_kickback_schematic.txt; the loop itself at ff_hot and 5 uA is `design:bench:regulation` | divider answered; loop pending |
| DR-5 | SKY130 preamplifier has no gain at 1.0 V | rbb_comparator's preamplifier has res_xhigh_po loads and tail, no PMOS load: gain 7.5 to 8.5 and pair_vds_mv 332 to 564 mV after extraction (row comparator_headroom, at least 100); comparator_offset_sigma met at tt, ss_cold and ff_hot after extraction, 0.98 to 1.00 mV against 4 (doc/comparator.md, run A) | answered |
| DR-6 | latch cannot resolve in half a cycle at ss_cold | the comparator's half: a StrongARM latch that regenerates in NMOS devices behind the preamplifier, with a low-Vt PMOS cross pair, decides 0.1 mV past the trip in 12.7 ns at ss_cold after extraction against the 50 ns of its evaluation half (row comparator_decision, doc/comparator.md, run B); the clock gate, the second latch, runts and edge skew are `design:bench:decision`, `design:cell:rbb_clkgen` and `design:review:6.1` | comparator half answered; clock path pending |
| DR-7 | a start-up that never settles gave no figure | the pump's share: the pump bench prints every figure in every run (its measures are averages and integrals over fixed windows, which cannot fail to trigger), and the fault tests/faults/pump_cap_halved.patch is entered as a [[fault]]; t_settle_us belongs to `design:bench:startup` | pump share answered; rest pending |
| DR-8 | halving one capacitor removes a quarter | the catch condition printed by analysis/pump_sizing.tcl (ss_cold current below 4/3 of need) and the [[fault]] pump_cap_halved on SKY130 (tests/faults/pump_cap_halved.patch), caught by pump_iout in `signoff run` (c6a0e50: 5.88 uA at ss_cold with branch A halved; unhalved 8.27 uA, ratio 1.20 to 6.9); the pump was sized for pump_fwd and pump_stress, not for the catch (doc/pump.md, Sizing); SG13G2's entry is `design:config:rbbgen_sg13g2` | SKY130 answered; SG13G2 pending |
| DR-9 | the layout check had no rectifier cell | rbb_rectifier: output switch, two well switches, N-well tap and a closed substrate ring, its own cell, passing drc and lvs in `signoff run`; layout/check_layout.py, run by make on every built GDS, finds each rbb_rectifier placement by name and fails without a closed tap ring inside that cell, so the pump's other rings cannot pass for it, and fails when a named cell is missing (tests/test_layout_invariants.sh, 29 cases); the command fault guard_ring_removed (tests/faults/guard_ring_removed.py) is caught by `make check-layout` in `signoff run` (doc/layout.md, Layout invariant check) | answered |
| DR-10 | power-up with EN high not covered | `design:bench:powerup`, `design:cell:rbb_clamp`, `design:cell:por` (review cases 6.2 and 6.3) | pending |
| DR-11 | leakage figure read the wrong current | benches/leakage.sp takes the off PFETs' channel current from ngspice's device table (benches/leakage_post.py), not the VDDA pin current, and prints the junction current and the pin currents beside it; after extraction the cut is 7.65 to 69.4 over the five corners (stretch row leakage_cut, at least 3); at ss_cold the pin would give 4 instead of 69 (doc/array.md, run A) | answered |
| DR-12 | SG13G2 dividers drew unequal currents | SKY130's rbb_divider draws equal currents (0.80 and 0.80 uA at tt after extraction, divider bench ivnw_ua and ivdd_ua, doc/comparator.md); the SG13G2 divider (6 units, tap at 3) is `design:config:rbbgen_sg13g2` | SKY130 answered; SG13G2 pending |
