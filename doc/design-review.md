# Design review: where each finding is answered

One row for each finding DR-1 to DR-12 of the design review of the plan. A finding whose part
is not built yet names its row on `signoff/pending`; this table is updated as parts land.

| Finding | Subject | Answered by | State |
|---|---|---|---|
| DR-1 | compute budget short by ten times | the pump's share: doc/compute.md, first rows (core-seconds per simulated us of the extracted pump at tt, number of pump runs, whole CI time); the top block's row is `design:budget:top_block` and the reduced well load is `design:cell:sram8x8_well` | pump share answered; rest pending |
| DR-2 | SKY130 pump threshold-limited at ss_cold | rows pump_iout and pump_packet of signoff/rbbgen_sky130.toml, passing at every corner after extraction (`signoff run`, c6a0e50: 8.27 uA at ss_cold, 6.28 mV at ff_hot; doc/pump.md); the hand analysis with the floor max(VNW + IR, VDD + \|Vtp\|) (analysis/pump_sizing.tcl) against the schematic at ss_cold in tests/test_hand_vs_sim.sh, which misses 15 % (3.06 against 9.13 uA: the refill stops below VDD and the transfer runs during the edge) and is a listed miss in tests/misses; gate and drain-source voltages measured by the row pump_stress (at most 1260 mV, passing: 1147.7 mV at ff_hot) | rows answered; hand comparison a listed miss |
| DR-3 | accuracy budget halved a one-sided ripple | regulation bench with the packet count per trip: `design:bench:regulation`; the pump's share of the packet train is the row pump_packet (at most 7.5 mV) | pump share answered; rest pending |
| DR-4 | tap capacitance delays the loop | divider compensation and the ff_hot regulation bench: `design:cell:rbb_divider`, `design:bench:regulation` | pending (comparator issue) |
| DR-5 | SKY130 preamplifier has no gain at 1.0 V | `design:cell:rbb_comparator`, `rbbgen_sky130:spec:comparator_offset_sigma` | pending (comparator issue) |
| DR-6 | latch cannot resolve in half a cycle at ss_cold | `design:bench:decision`, `design:cell:rbb_clkgen`; review case 6.1 adds the interleaved latches (`design:review:6.1`) | pending |
| DR-7 | a start-up that never settles gave no figure | the pump's share: the pump bench prints every figure in every run (its measures are averages and integrals over fixed windows, which cannot fail to trigger), and the fault tests/faults/pump_cap_halved.patch is entered as a [[fault]]; t_settle_us belongs to `design:bench:startup` | pump share answered; rest pending |
| DR-8 | halving one capacitor removes a quarter | the catch condition printed by analysis/pump_sizing.tcl (ss_cold current below 4/3 of need) and the [[fault]] pump_cap_halved on SKY130 (tests/faults/pump_cap_halved.patch), caught by pump_iout in `signoff run` (c6a0e50: 5.88 uA at ss_cold with branch A halved; unhalved 8.27 uA, ratio 1.20 to 6.9); the pump was sized for pump_fwd and pump_stress, not for the catch (doc/pump.md, Sizing); SG13G2's entry is `design:config:rbbgen_sg13g2` | SKY130 answered; SG13G2 pending |
| DR-9 | the layout check had no rectifier cell | rbb_rectifier: output switch, two well switches, N-well tap and a closed substrate ring, its own cell, passing drc and lvs in `signoff run`; the guard-ring fault and the check are `design:fault:guard_ring_removed` and `design:check:layout_invariants` | cell answered; check pending (array issue) |
| DR-10 | power-up with EN high not covered | `design:bench:powerup`, `design:cell:rbb_clamp`, `design:cell:por` (review cases 6.2 and 6.3) | pending |
| DR-11 | leakage figure read the wrong current | `design:bench:leakage` | pending (array issue) |
| DR-12 | SG13G2 dividers drew unequal currents | `design:config:rbbgen_sg13g2`, `design:cell:rbb_divider` | pending |
