Second review of the plan: cases that held
==========================================

The second review of the plan (four cases, found by reading the plan and the specification)
was checked here with the shortest simulation that shows each case. Each case that held for
the plan is entered below in this project's own words, with the run that shows it and where
its rule now lives. Figures name their run; all are SKY130 schematic runs on 2026-12-24.

Case 1: one branch transfer per decision is too weak at ss_cold
----------------------------------------------------------------

Held. With the pump as now drawn (commit c6a0e50: 4 MIM units of 16 x 16 um per branch,
slower bottom-plate edges, wide well switches), the schematic pump bench at ss_cold with VNW
held at 1.5 VDD - 50 mV gives 9.13 uA with both branches transferring every 100 ns cycle. Run
with a 200 ns clock (``signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner
ss_cold --at tper=200n``), which is one branch transfer per 100 ns, as one transfer per
decision would give, it gives 5.47 uA: below the 5.8 uA that the load and the VNW divider
take, and below the 6.9 uA that start-up in 100 us needs. (At commit 784f41e, with faster
edges and narrow well switches, the same runs gave 11.65 and 6.42 uA.) Rule, in the
regulation loop's description (pending row design:review:6.1): from EN rising to the first
trip both branches transfer every cycle; in regulation a decision is taken every half cycle
(two interleaved latches, each resolving within one cycle at ss_cold), so that both branches
can transfer every cycle, and the packet train is budgeted for that latency. Still open until
rbb_clkgen and the regulation bench are built.

Case 2: a PMOS clamp cannot hold VNW near VDD during the power-up ramp
----------------------------------------------------------------------

Held. ``studies/review/case_6_2_clamp.sp`` (pfet_01v8 with gate at 0 V and its well on VNW,
ss, -40 C, VDD from 0 to 1.14 V in 10 us, 200 pF on VNW) gives a largest VDD - VNW of
584 mV at 20 um and 520 mV at 200 um, against the 300 mV limit: width does not cure it,
because the clamp has no gate drive until VDD passes its threshold. Rule, in the description
of rbb_clamp and of the power-up bench (pending rows design:cell:rbb_clamp,
design:bench:powerup, design:review:6.2): VNW is charged through an NMOS with a boosted gate
before any P+ region in a VNW well is joined to VDD, those P+ regions reach VDD through a
header PMOS whose own well is on VDD, and the power-up bench runs at ss_cold.

Case 3: nothing detects that VDD is up
--------------------------------------

Held for the plan, by reading: no cell senses VDD and the power-up bench starts from one
operating point. Not built yet. Rule, in the descriptions of the new cell por and of the
power-up bench (pending rows design:cell:por, design:bench:powerup, design:review:6.3): a
power-on reset holds the clamp on and the decision register cleared until VDD supports a
valid decision, and the power-up bench runs from both initial states of each storage node.

Case 4: the split-capacitor fallback cannot carry the load after the first trip
-------------------------------------------------------------------------------

Held for the plan, by the arithmetic: half of either branch capacitor gives half the
current, below the 5.8 uA of the load and the divider at ss_cold. The fallback is not
built: the extracted pump (commit c6a0e50) meets the current row at ss_cold (8.27 uA against
6.9) and the packet row at ff_hot (6.28 mV against 7.5) in ``signoff run``, so the window is
open and the fallback is not used. Rule, in the charge pump's description
(pending row design:review:6.4): if the fallback is ever used, its second segment switches
back in after a few consecutive low decisions and out again at a trip.
