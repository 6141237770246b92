# rbb_pump on SKY130 and SG13G2: sizing, design and extracted figures

The charge pump of sourcewell (architecture, Charge pump): two branches driven by
complementary phases, N = 1, cross-coupled NMOS refill switches, and one rbb_rectifier per
branch (a gate-driven PMOS output switch whose well goes to the higher of its flying node and
VNW through two well switches, in its own N-well with an N-tap and a closed substrate ring).
The same topology is drawn on both kits from the same scripts. The cells are
`cells/sky130/rbb_pump.spice` and `cells/sg13g2/rbb_pump.spice` with their rectifiers, the
layout is `layout/rbb_pump.tcl` and `layout/rbb_rectifier.tcl` from the primitives in `prims/`
and the kit tables (doc/layout.md, Two kits), and both configurations run the one bench
`benches/pump.sp`. On SKY130 the rectifier's three PMOS are low-threshold devices
(pfet_01v8_lvt, L = 0.35 um), so that each well follows its flying node from the first lift
(Forward bias: cause and mend, below). SG13G2 has no such device and needs none.

## Rows

| Row | Figure | SKY130 limit | SG13G2 limit | Why |
|---|---|---|---|---|
| pump_iout | iout_ua, the pump's own current into VNW held at 1.5 VDD - 50 mV | at least 6.9 uA | at least 6.6 uA | start-up at ss_cold: (0.5 VDD - 50 mV) x 200 pF / 100 us (1.04 uA at 1.14 V, 0.76 uA at 0.855 V) + 5 uA load + 0.8 uA for the VNW divider |
| pump_packet | packet_mv, one branch transfer's charge at the held VNW over 200 pF | at most 7.5 mV | at most 7.5 mV | half the 15 mV packet-train budget |
| pump_fwd | fwd_mv, largest P+ to N-well forward bias on either rectifier, open loop from the idle start and held | at most 300 mV | at most 300 mV | no P+ region may inject into the switched well |
| pump_fwd_margin | fwd_worst_mv, the worst of the three starts below | at most 270 mV | at most 270 mV | 30 mV inside pump_fwd, the margin that DR-19 asks for |
| pump_stress | stress_mv, largest voltage across a gate or drain-source of the refill, output and well switches | at most 1260 mV | at most 945 mV | the cells' build rule: no more than VDD plus its tolerance (1.2 V or 0.9 V, + 5 %) |
| pump_eff | eff_pct, output power into the held VNW over VDD power | at least 40 % (stretch) | at least 40 % (stretch) | |
| pump_start | vnw_start_mv, VNW at t = 0 against the start that each run states, largest error with its sign | -10 to 10 mV | -10 to 10 mV | an operating point that does not converge can start a run anywhere (DR-21) |
| pump_settle | settle_err_pct, the pump's current at the last level of the settled-output search against iload | -1 to 1 % | -1 to 1 % | a search that does not converge fails a row instead of voiding the run |

Every row above holds at every corner of its configuration. SKY130 has two corners beyond the
locked five: sf_cold (sf, -40 C, 1.14 V, res and cap low, DR-25), where the pump before its mend
was weakest, and fs_hot (fs, 85 C, 1.14 V, res and cap low), where the mended pump carries least
current over the crossings (doc/crossings.md). The range rows repeat pump_fwd, pump_stress,
pump_iout, pump_packet, pump_start and pump_settle at every corner with `at = {temp = [-40, 85],
vdd = [VDD - 5 %, VDD + 5 %]}` under the names pump_fwd_range and so on. pump_fwd_margin,
pump_fwd_range and pump_stress_range read fwd_worst_mv and stress_worst_mv, the worst of the
three starts below, while pump_fwd and pump_stress keep reading the idle start. Only range rows
may stand on `signoff/pending` (DR-27). Before the mend, pump_fwd and pump_iout held at the five
locked corners only, because the pump missed both at sf_cold.

The SG13G2 rows are derived as SKY130's. The divider term is the plan's 0.8 uA budget on both
kits, because the SG13G2 divider is not built yet (pending design:sg13g2:cell:rbb_divider); its
6 and 4 units of rppd (DR-12) are meant to draw the same current.

The bench reads iout_ua and packet_mv on the pump's own output current (a 0 V source in
series with its VNW port), so the 5 uA sink does not count against it: the 6.9 uA row
already holds the load, and the packet row is the whole transfer, as with no load. Before
commit 784f41e the bench read the holding source's current, net of the sink, which understated
both the current and the packet by 5 uA (1.25 mV); the hand analysis's first comparison showed
the gap.

## Bench

`benches/pump.sp` leaves the time step to ngspice (at most 2 ns, with `trtol=1`) and reads
every figure over whole clock periods, so it holds at any tper. Every run starts from a stated
VNW and a stated state of the flying nodes and wells. Before each run, an operating point with
VNW held at the run's level through 1 ohm gives the four storage nodes, and `.ic` sets them with
VNW for the run. `.nodeset` guesses every storage and driver node, because without guesses the
extracted SG13G2 pump at ss, -40 C and 0.945 V failed gmin and source stepping and started VNW at
-0.24 V (DR-21). The bench runs in six parts:

| Part | Start | Length | Figures |
|---|---|---|---|
| Idle start, open loop into 200 pF and 5 uA | the operating point at VNW = VDD | 20 periods at 2 ns, the first 2 periods at 200 ps, the first 55 ns at 20 ps | fwd_open_mv, stress_mv |
| EN-falling start | VNW, both flying nodes and both wells at VDD | the first 2 periods at 200 ps, the first 55 ns at 20 ps | fwd_fall_mv, stress_fall_mv |
| Low start | the operating point at VNW = VDD - 50 mV, the lowest that the detector releases (DR-14) | as the EN-falling start | fwd_low_mv, stress_low_mv |
| VNW held at 1.5 VDD - 50 mV through 1 ohm | the operating point there | 15 periods, or 80 where the current drifts, read over the last 5 | iout_ua, packet_mv, idd_ua, eff_pct, fwd_held_mv, stress_mv, held_drift_pct, held_periods |
| Settled output, at most 8 steps of false position | the operating point at each trial level | 7 periods each, read over the last 2 | vout_mv, ripple_mv, settle_err_pct, and the end of the idle start's open loop |
| All runs | | | vnw_start_mv, fwd_worst_mv and stress_worst_mv |

The EN-falling state is set, not simulated: it is the review's state (DR-23), the flying nodes
and wells left at VDD by a clamp that pulls VNW down to VDD. At the idle point the wells sit 24
to 84 mV below VNW when cold and the flying nodes lower still (0.966 V of 1.14 V at ss_cold), so
the two starts differ. fwd_worst_mv is the largest of fwd_mv, fwd_fall_mv and fwd_low_mv, and
stress_worst_mv the largest of stress_mv, stress_fall_mv and stress_low_mv. vnw_start_mv is the
largest error of VNW at t = 0 against the run's stated level, over every run, with its sign and
rounded to 1 uV.

The forward bias after a start peaks in one of two ways. It is either a spike about 1 ns after
a phase edge of the first period (at ss_cold from the idle point, 1.3 ns after the first edge:
295.7 mV at a 20 ps step, 295.1 mV at 50 ps, 293.3 mV at 200 ps; at tt, 0.85 ns after the second
edge: 251.1 mV at 20 ps), or a plateau over tens of nanoseconds that a 200 ps step reads within
0.1 mV of 20 ps (the EN-falling start at ss_cold, and every start at sf, -40 C, 1.26 V: 386.19
against 386.11 mV from the EN-falling start). So each start runs its first two periods at 200 ps
and its first 55 % of a period again at 20 ps, through both edges of the first period and the
spikes after them. At tt, ss_cold and sf, -40 C, 1.26 V this reads every start within 0.15 mV of
two periods at 20 ps. Later periods lie lower: a run of 20 periods at 20 ps at sf, -40 C, 1.26 V gave
per-period peaks of 361, 363, 266 and 85 mV from the idle start, 386, 321, 215 and 49 mV from the
EN-falling start and 366, 361, 227 and 37 mV from the low start, and 30 to 38 mV from the fifth
period on. These comparisons are copies of the run decks of `signoff sim
signoff/rbbgen_sky130.toml pump --corner ss_cold` and `--corner sf --at temp=-40 --at vdd=1.26`
with the step or the length changed, run by `ngspice -b` on 2026-12-25 with the cells of commit
296fba8. The three starts take 4.0 s of analysis at ss_cold on SKY130 against 3.0 s for the one
start before, and the whole bench 10 to 12 s against 6 to 6.5 s, because each run now starts
with an operating point and a `reset` (doc/compute.md, Range rows, three starts and the
crossings).

The held run lasts 15 periods. Where its current drifts by more than 0.1 % between periods 5 to
10 and 10 to 15 (held_drift_pct), it lasts 80 periods and is read over the last 5
(held_periods prints which). In the pump before the mend (commit f7d990b and earlier) the wells
settled slowly when cold at sf. There the output switch's
well creeps up towards the lifted flying node, whose peak the well switch XMW1 passes on each
lift, while XMW2, with the flying node at VDD on its gate, barely conducts back to VNW. The
well's reverse body bias then lowers the switch's current. At sf_cold (sf, -40 C, 1.14 V, res
and cap low) the held current read over periods 10 to 15 was 7.036 uA, over 25 to 30 6.896 uA,
over 55 to 60 6.807 uA and over 115 to 120 6.789 uA, while the well's mean rose from 1.725 to
1.816 V, a time constant of about 18 periods. Every SKY130 point at -40 C with process sf lost
3.3 to 3.5 % at 1.14 V and 0.2 % at 1.26 V between periods 15 and 120, and no other point at
-40 C moved by more than 0.01 %. These figures come from copies of the run decks of `signoff sim
signoff/rbbgen_sky130.toml pump` at each point, with the held run alone and its length changed,
run by `ngspice -b` on 2026-12-25 with the cells of commit 296fba8. The bench of f7d990b read
6.794 uA at sf_cold (drift -1.16 %) and 12.667 uA at sf, -40 C, 1.26 V (drift -0.60 %), as the
120 periods do, and kept 15 periods at ss_cold (drift 0.02 %, 8.258 uA). The settled output's
search reads each trial level after 5 periods, so at sf and -40 C its vout_mv and ripple_mv were
read before the wells had settled. Neither is a row, but the forward bias and
stress of its windows also count in fwd_mv and stress_mv. In the mended pump XMW2 is a
low-threshold device and returns the well to VNW in every refill half period, so no point drifts:
every held run of the SKY130 sign-off stops at 15 periods, with at most 0.08 % of drift (run R,
doc/design_review.rst).

A search that does not converge prints settle_err_pct and the last level tried as vout_mv, and
the row pump_settle fails it. No figure is left unprinted, so a fault fails a row and never
voids the run. `tests/test_pump_xmw2_half.sh` halves the SG13G2 well switch XMW2 in a copy, the
case that voided the bench at sf in a fault draw, and checks that every corner prints every
figure. `tests/test_pump_start.sh` plants known start errors in a copy of the bench and checks
that vnw_start_mv reads each with its sign.

At 100 ns the held run and the search take at most 15.1 us, and the starts 2.6 us more. packet_mv takes the larger charge of two half-period windows
that start on the phase edges of the first period of the held run's window (A in the first half, B in the
second). `tests/test_pump_windows.sh` runs the bench at tper = 200 ns and checks that each
window holds half of iout x tper within 5 %, with the pump current at the window edges
within 5 % of its peak. The old fixed windows (2 us to 2.05 us to 2.1 us) fail that check, because
at 200 ns window B holds no transfer.

The settled output is not waited for. At ss_cold the pump's current falls by only about
4.5 uA per volt below 1.8 V, so the output time constant is tens of microseconds, and 30 us
of open loop ended at 1.74 V, still rising at 13 mV/us. Instead you find it from the pump's
own current. VNW is held at a trial level, and after 5 periods the current is read over 2.
The level is kept in a bracket, from the held run's level to a first trial two thirds of the
way to 2 VDD, and narrowed by false position with the Illinois rule: when the same end of the
bracket moves twice in a row, the other end's current error is halved. Plain secant steps
crawled along the bent curve of a weak pump (the halved capacitor on SG13G2 at ss_cold was
still 1.06 % off after 8 steps), and the Illinois rule reaches it in 7. The search stops within
0.2 % of iload or with the bracket under 0.5 mV, after at most 8 steps, and the row
pump_settle fails a run whose last current is more than 1 % off iload (up to commit 296fba8 the
bench voided such a run with an `Error:` line). vout_mv is the last level
simulated. ripple_mv is the peak-to-peak, over the last two
periods of that run, of the pump's charge about its mean, divided by 200 pF.

A long open loop checks both methods. It is a copy of each corner's run deck, run open loop
alone for 80 us (160 us at ss_cold) with a 1 ns maximum step and `trtol=1`, by
`ngspice -b` on 2026-12-25 with the cells of commit f575fb4:

| Corner | vout_mv, long run / bench | ripple_mv, long run / bench | stress_mv, long run / bench |
|---|---|---|---|
| tt | 2226.1 / 2224.5 | 0.960 / 1.011 | 1098.6 / 1098.5 |
| ss_cold | 2056.8 / 2056.4 | 0.533 / 0.538 | 1049.2 / 1049.3 |
| ff_hot | 2334.5 / 2333.8 | 1.246 / 1.278 | 1139.3 / 1139.5 |
| fs | 2224.4 / 2223.5 | 0.949 / 0.976 | 1098.8 / 1098.9 |

The largest forward bias is a spike of well under a nanosecond just after the first edges from
rest. A 2 ns step reads it up to 8 % low and the old fixed 0.2 ns step up to 4.4 % low (tt).
With a 20 ps step it lies within 0.3 mV of a 10 ps step: 251.0 mV at tt and 295.6 mV at
ss_cold. The margin on pump_fwd at ss_cold is therefore 4.4 mV (1.5 %), not the 11 mV that the
old bench showed. fwd_held_mv is also such a spike and still moves with the step (ff_hot:
75.1 mV at 0.2 ns, 85.7 mV at 0.05 ns). It lies well below fwd_open_mv at every corner, so
fwd_mv does not depend on it. The figures before and after, with their runs, are in
doc/compute.md (Pump bench with ngspice's own step).

## Hand analysis and the three rectifier kinds

`tclsh analysis/pump_sizing.tcl KIT` evaluates Vout = (N+1) VDD - N Vfall - N I/(f C) with the
device figures that `analysis/fit_devices.tcl` fits from `benches/dcfit.sp` (body effect in the
form of Leakage Current Reduction Circuits, section 1). The fit reads the refill switch and the
output switch from the cells, so on SKY130 every PMOS kind below uses the low-threshold output
switch of the mended rectifier. Full tables, models and the comparison with the simulation are in
doc/pump_sizing.md. The kinds side by side, with 4 MIM units (16 x 16 um) per branch and the step
models (`tclsh analysis/pump_sizing.tcl sky130` and `sg13g2` at commit 0bbf902, 2026-12-25):

| Figure | Corner | NMOS diode (body effect) | diode-connected PMOS, switched well | gate-driven PMOS (chosen) |
|---|---|---|---|---|
| SKY130: open-loop VNW at 5 uA, mV | tt / ss_cold / ff_hot | 1408 / 1177 / 1620 | 1898 / 1514 / 2263 | 2231 / 2096 / 2365 |
| SKY130: iout at 1.5 VDD - 50 mV, uA | tt / ss_cold / ff_hot | 0 / 0 / 0 | 11.48 / 0 / 26.09 | 25.62 / 19.36 / 30.67 |
| SKY130: packet, mV | ff_hot | 0 | 6.52 | 7.67 |
| SKY130: N that reaches 1.5 VDD - 50 mV | ss_cold | 4 | 2 | 1 |
| SKY130: open-circuit VNW with that N, mV | ff_hot | 2802 | 3467 | 2467 |
| SG13G2: open-loop VNW at 5 uA, mV | tt / ss_cold / ff_hot | 1062 / 879 / 1245 | 1169 / 942 / 1393 | 1600 / 1494 / 1704 |
| SG13G2: iout at 1.5 VDD - 50 mV, uA | tt / ss_cold / ff_hot | 0 / 0 / 0.28 | 0.75 / 0 / 5.92 | 13.77 / 7.56 / 16.95 |
| SG13G2: packet, mV | ff_hot | 0.07 | 1.48 | 4.24 |
| SG13G2: N that reaches 1.5 VDD - 50 mV | ss_cold | 3 | 2 | 1 |
| SG13G2: N that carries the 6.6 uA need | ss_cold | none up to 32 | 12 | 1 |
| SG13G2: open-circuit VNW with the N that reaches, mV | ff_hot | 2078 | 2122 | 1844 |

The NMOS diode and the diode-connected PMOS lose a whole threshold per stage (the NMOS's grown
by the body effect at VNW), so at N = 1 neither carries any current at ss_cold, and with the N
they need the fast corner's open-circuit output passes the 1.8 V devices' ratings (the
architecture's reason for the gate-driven switch). On SKY130 the low-threshold device lets the
diode-connected PMOS reach 1.5 VDD - 50 mV with two stages, but its open circuit at ff_hot is
then 3.47 V. On SG13G2 the thresholds take a larger share of VDD, so the NMOS diode carries next
to nothing and the diode-connected PMOS needs 12 stages for the start-up current. The seed
paper's Table 1 is context only and is not compared.

The first two models of the chosen kind take each edge as a step. At ss_cold they read 19.36 uA
(refill to VDD) and 7.78 uA (refill level) on SKY130, and 7.56 and 6.33 uA on SG13G2, against
10.29 and 8.60 uA on the schematics. The SKY130 pair stays a listed miss (tests/misses,
hand_vs_sim_ss_cold and hand_vs_sim_refill_ss_cold). The third model ramps both bottom plates
through their measured 10, 50 and 90 % points while all four switches conduct, and it counts each
switch's gate at its mean capacitance over the edge. It reads 9.56 uA at SKY130 ss_cold (-7.1 %)
and 9.42 uA at SG13G2 ss_cold (+9.6 %), and within 15 % at tt and ff_hot on both kits. Both
refinements were made after the low-threshold switch put the old third model 27 % low, and
doc/pump_sizing.md says so with the figures of each. The third model's stress is 1044 to 1119 mV
on SKY130 and 645 to 729 mV on SG13G2, inside both rows, while the step models give 1293 to
1823 mV and 1026 to 1374 mV, because the slow bottom-plate edge lets the switches conduct while it
moves.

## Sizing

| Quantity | SKY130 | SG13G2 | From |
|---|---|---|---|
| N | 1 | 1 | architecture, Charge pump |
| C per branch | 4 units of cap_mim_m3_1, 16 x 16 um: 2.09 pF typical, 1.83 pF cap low, 2.39 pF cap high | 4 units of cap_cmim, 16 x 16 um: 1.55 pF typical, 1.39 pF cap bcs, 1.70 pF cap wcs | studies/pump_cap_sweep.sh; studies/sg13g2_pump_sweep.sh (cap=3 to 6) |
| Output switch XMO | pfet_01v8_lvt W=16 nf=8 L=0.35 (pfet_01v8, L=0.15, before the mend) | sg13_lv_pmos w=16u ng=8 l=0.13u | studies/pump_mend_attempts.sh; SG13G2: mo=8/4 to 32/16 |
| Well switches XMW1, XMW2 | pfet_01v8_lvt W=24 nf=6 L=0.35 (pfet_01v8, L=0.15, before the mend) | sg13_lv_pmos w=24u ng=6 l=0.13u | studies/pump_fwd_attempts.sh (H, J), extracted W=16/24/32 below and studies/pump_mend_attempts.sh; SG13G2: mw=12/4, 16/4 |
| Refill switches | nfet_01v8 W=4 nf=2 L=0.15 | sg13_lv_nmos w=16u ng=8 l=0.13u | SG13G2: mn=6/3 to 24/12 |
| Second driver stage | pfet W=3 nf=2, nfet W=1.5 nf=1: bottom-plate edges of 7 to 10 ns | the same widths at l=0.13u | studies/pump_driver_sweep.sh; SG13G2: d2p/d2n 2/1 to 6/3 |

Capacitance sweep on the schematic (studies/results/pump_cap_sweep.txt, commit 784f41e, with
the drivers and well switches of that commit): 3 units gave 8.99 uA at ss_cold and 4.86 mV at
ff_hot, 4 units 11.65 uA and 6.37 mV, 5 units 14.15 uA and 7.85 mV (over the packet row).
4 units (the plan's 2 pF) keep margin on both rows.

The catch condition (architecture, Charge pump; review DR-8): halving one of the two branch
capacitors removes about a quarter of the strength, so the start-up row catches it only while
the ss_cold current is below 4/3 of 6.9 uA, 9.2 uA. After extraction the pump gives 8.27 uA
at ss_cold (ratio 1.20), so the fault is caught: with branch A halved (2 units),
`signoff run` finds 5.88 uA at ss_cold against 6.9 (the [[fault]] pump_cap_halved,
tests/faults/pump_cap_halved.patch). On the schematic the ratio is 9.13 / 6.9 = 1.32, just
under 4/3. The design was not sized for the catch: the well switches and drivers were chosen
for pump_fwd and pump_stress, which lowered the current from 11.65 uA.

On SG13G2 the sweeps ran on the schematic at all five corners, each case an edit of a copy
(studies/sg13g2_pump_sweep.sh, results in studies/results/sg13g2_pump_sweep.txt with its
commands, commit f575fb4 with the script, 2026-12-25). The current grows by about 1.9 uA per
unit at ss_cold and the packet at ff_hot stays under 7.5 mV up to 6 units, so only the ss_cold
current bounds C. The refill sets the ss_cold current on this kit: its sources sit on VDD with
the body on VSS, so at 0.855 V the body effect leaves it little gate drive. Widening it from
4 to 16 um raised the ss_cold current from 7.57 to 8.65 uA and lowered the worst forward bias
from 209 to 180 mV; beyond 16 um the gain flattens (24 um: 8.78 uA). A wider output switch
lowers the current (its gate and junctions load the flying nodes while the IR term is already
small), and the well switches and the second driver matter little here, so they keep SKY130's
widths. Every device keeps L 0.13 um and fingers of 2 um or more.

The catch condition on SG13G2: 4/3 of 6.6 uA is 8.8 uA. After extraction the pump gives
8.04 uA at ss_cold (ratio 1.22), so the fault is caught: with branch A halved, `signoff run`
finds 5.38 uA at ss_cold against 6.6 (the [[fault]] pump_cap_halved_sg13g2,
tests/faults/pump_cap_halved_sg13g2.patch). On the schematic the ratio is 8.65 / 6.6 = 1.31,
also under 4/3, and the halved copy gives 5.87 uA. Halving one capacitor removes about 32 % of
the ss_cold current here, more than the quarter that the 4/3 rule assumes, because the refill,
not the capacitor, limits the weak corner. The pump was sized for its rows, not for the catch.

## Forward bias and stress attempts

The pump starts with VNW at VDD (EN rising) and its wells at VDD. On the first lifts a flying
node rises by about VDD while the well can follow only through MW1, whose gate drive is small
at ss_cold (|Vtp| about 1.0 V); the drain junction on the flying node forward-biases the well
for the first two microseconds, until VNW has risen (probe of attempt E at sf: above 300 mV
until 2.3 us). Separately, just after an edge the two flying nodes differ by VDD plus what the
lifted one has not yet delivered, which is the refill NMOS's gate-source voltage.

Attempts on the schematic, each a sed edit of a copy of the cells of commit 5e38312
(studies/pump_fwd_attempts.sh; results in studies/results/pump_fwd_attempts.txt, run with the
script of df370be on 2026-12-24), worst over the five corners:

| Attempt | Change | worst fwd_mv | worst stress_mv | iout at ss_cold, uA |
|---|---|---|---|---|
| base | 5e38312: well switches W=2, second driver W=12/6 | 482.1 (sf) | 1284.3 (ff_hot) | 11.65 |
| A | well switches W=0.84 | 515.8 | 1281.2 | 11.84 |
| B | MW1 gate on the other flying node | 515.1 | 1301.6 | 9.94 |
| C | B with W=4 | 490.3 | 1303.9 | 9.85 |
| D | 200 fF from the well to VNW | 744.7 | 1287.8 | 11.31 |
| E | second driver W=3/1.5 (slower edge) | 392.7 | 1209.8 | 10.44 |
| F | E, well switches W=8 | 325.6 | 1193.2 | 9.75 |
| G | E, MW1 gate-driven, W=8 | 432.8 | 1185.6 | 8.98 |
| H | E, well switches W=16 | 288.9 | 1195.0 | 9.28 |
| I | second driver W=2/1, well switches W=8 | 313.7 | 1186.0 | 8.85 |
| J | E, well switches W=32 | 272.4 | 1195.4 | 8.79 |
| K | second driver W=2/1, well switches W=16 | 277.7 | 1192.4 | 8.44 |

Slower edges let the switches conduct while the bottom plates move, which lowers both the
stress and the forward bias; wider well switches let the well follow the lift. Wider than
about 1.5 times the output switch adds well capacitance that the switches must also move, so
J is no better than H at ss_cold. After extraction (signoff sim, ss_cold and sf, on copies
with the drawn drivers of df370be): W=16 gave 292.2 / 286.5 mV, W=24 289.2 / 274.8 mV, W=32
298.2 / 267.2 mV (the full run of df370be). W=24 has the lowest worst case and was taken
(commit c6a0e50). Its margin on pump_fwd at ss_cold read 11 mV with the old fixed 0.2 ns step
and reads 4.4 mV (1.5 %) with the 20 ps step of the present bench (Bench, above).

## Forward bias: cause and mend

### Cause

Up to commit f7d990b the extracted SKY130 pump forward-biased a rectifier well by up to 387 mV at
sf and -40 C, and by 308 mV at ss_cold from the EN-falling start. The three findings below come
from `bash studies/pump_fwd_cause.sh f7d990b` (script of commit 5d98c8a, 2026-12-25, 343
core-seconds, results in studies/results/pump_fwd_cause.md). Each is a probe of the first two
periods at a 20 ps step on a copy of the run deck of `signoff sim signoff/rbbgen_sky130.toml
pump`.

*Junction and edge.* At sf, -40 C, 1.26 V from the EN-falling start the worst junction is a
flying node above its own well, FA - NWA, 386.1 mV at 16.5 ns into branch A's first lift. It is a
plateau, not a spike after the edge. The falling plate of branch B drags FB, the gate of A's
output switch, down to 0.47 V, and the slow refill NMOS brings it back only to about 1.0 V, so FA
settles near 1.9 V while XMO still delivers 38 uA into VNW. MW1, with its gate on VNW = 1.26 V,
sees a Vsg of only 0.64 V, below |Vtp| at -40 C, and the well follows FA only through its
capacitance (0.40 of FA's rise). VNW above a well reaches at most 261 mV (VNW - NWB at 0.8 ns,
where FB's fall pulls NWB down). The branch is not special: with PHB rising first, branch A still
reads 384.0 mV, and branch B's own first lift reads 380.7 to 382.9 mV. Holding MW1's gate 0.2 V
below VNW with an ideal source, in a copy, cuts A's peak to 336.5 mV, so MW1's weak gate drive is
the main cause but not all of it.

*Extraction.* From the idle start, extraction adds 73.4 mV at sf, -40 C, 1.26 V (289.2 to 362.6
mV) and 69.3 mV at sf_cold, but from the EN-falling start only 16.3 and 15.3 mV. About half of the
idle gap is the parasitic capacitance on the well: its own 16.7 fF to VSS (the N-well's area
capacitance, which the schematic lacks) and its 8.3 fF to VNW lower the share of FA's lift that
reaches the well from 0.48 to 0.40. Removing the well-to-VSS capacitance in a copy lowers the peak
by 46.9 mV, doubling it raises the peak by 35.3 mV, and removing the well-to-VNW capacitance lowers
it by 21.4 mV. The 7.4 fF from the own flying node to the well is the only one that helps
(removing it adds 23.5 mV). The other half of the gap is the idle operating point: at -40 C the
wells' idle levels are set by currents of a few picoamperes, so they depend on ngspice's gmin.
Solved at a gmin of 1e-15 S instead of 1e-12 S, the schematic's idle start reads 362.5 mV and the
extracted one 349.4 mV. The extraction holds no resistance, so no resistance in the follower's
path is involved.

*Halved stage capacitor.* At ss_cold from the idle start, halving XCB gives 315.7 mV (FA - NWA
in A's first lift) and halving XCA 289.5 mV (VNW - NWB at 1.3 ns). The capacitor that hurts is the
one on the branch whose plate falls at the first edge: with PHB first, halving XCA gives 312.4 mV
and halving XCB 288.7 mV. Halving XCB barely changes how far FB dips (0.229 against 0.234 V), but
the refill recharges the smaller capacitor faster (0.597 against 0.447 V after 10 ns). FB is the
gate of A's output switch, so FA must stand higher to push the lift's current through it, and
FA - VNW rises from 0.415 to 0.490 V. Halving XCA instead shrinks A's own lift, and the worst
junction becomes NWB pulled down by FB's fall, which depends on neither capacitor. The review's
287.0 mV for halved XCA reads 289.5 mV at f7d990b.

### Attempts

Each attempt edits copies of the extracted netlists of f7d990b at every corner and crossing (27
distinct runs; `bash studies/pump_mend_attempts.sh -j 3`, script of commit 7f3933f, 2026-12-25,
2,720 core-seconds, results in studies/results/pump_mend_attempts.md). fwd_worst_mv is the worst
of the three starts. A follower gated by the other flying node also adds its gate-to-well
voltage to the stress.

| Attempt | Change | fwd_worst_mv, whole range | fwd_worst_mv, locked corners | Least iout_ua | stress_worst_mv |
|---|---|---|---|---|---|
| base | f7d990b as extracted | 387.3 (sf_cold, -40 C, 1.26 V) | 307.8 (ss_cold) | 6.794 (sf_cold) | 1175.1 |
| follower | a second well follower beside MW1, W=24, gate on the other flying node | 358.1 | 313.3 | 5.602 (sf_cold) | 1138.0 |
| mw1_gate | MW1's gate on the other flying node instead of VNW | 363.9 | 291.6 | 5.747 (sf_cold) | 1151.0 |
| slow_lift | second driver stage pull-up at half width | 378.8 | 321.4 | 4.970 (sf_cold) | 1149.5 |
| lvt_mo | XMO low-threshold (pfet_01v8_lvt, L=0.35) | 343.0 | 309.2 | 9.633 (ss_cold) | 1127.0 |
| lvt_mw1 | MW1 low-threshold | 341.8 | 284.0 | 6.289 (sf_cold) | 1175.1 |
| lvt_mw | MW1 and MW2 low-threshold | 289.2 | 244.2 | 6.804 (sf_cold) | 1164.7 |
| lvt_all | XMO, MW1 and MW2 low-threshold | 281.1 | 255.6 | 8.377 (fs, 85 C, 1.14 V) | 1113.1 |

A follower with a stronger gate drive, beside MW1 or in its place, took 23 to 29 mV off the
worst point but cost 1.0 to 1.2 uA at sf_cold, and it left ss_cold at 313.3 and 291.6 mV. A
slower lift did
not help at all (378.8 mV over the range, 321.4 mV at ss_cold, 1.8 uA less at sf_cold): the
plateau lasts tens of nanoseconds, much longer than the 7 to 10 ns edge. What helps is a lower
threshold in the rectifier. The fit of analysis/sky130_devices.tcl gives pfet_01v8_lvt at L=0.35
a |Vtp| of 0.585 V at ss_cold, against 1.022 V for pfet_01v8 at L=0.15. A low-threshold MW1 so
conducts while FA is still within 0.6 V of VNW, and the well keeps up with the lift. A
low-threshold MW2 returns the well to VNW in every refill half period, which removes the well's
creep and the current that it cost at sf_cold (DR-25). A low-threshold XMO lowers the plateau
and restores the current. The three together meet every pump row over the whole range, so no
pre-charge of the wells was needed.

### Chosen mend

The rectifier's three PMOS are pfet_01v8_lvt at L = 0.35 um, the kit's shortest for that device,
with the widths unchanged (XMO W=16 nf=8, MW1 and MW2 W=24 nf=6). The layout script takes each
device's kind from its model, so the same script draws it, and rbb_rectifier grew from 210.8 to
246.6 um2 and rbb_pump from 5519.8 to 5764.9 um2. Drawn and extracted (run R, doc/design_review.rst),
the worst forward bias over the whole range is 275.1 mV (sf_cold, -40 C, 1.26 V, EN-falling
start), 250.3 mV at the locked corners and 257.5 mV at sf_cold, against 270 for pump_fwd_margin.
The least current is 7.15 uA at fs_hot and 8.32 uA at fs, 85 C, 1.14 V with nominal passives,
and at sf_cold it rose from 6.794 to 11.70 uA.
Every held run settles in 15 periods.

Variants around the mend were run on its own extraction (`bash studies/pump_mend_attempts.sh
--commit a871471`, results in studies/results/pump_mend_variants.md, 2026-12-25), at seven
points that hold the worst of each row:

| Variant | fwd_worst_mv, worst point | fwd_worst_mv, ss_cold | Least iout_ua | stress_worst_mv |
|---|---|---|---|---|
| the mend as drawn | 275.1 | 250.3 | 8.32 (fs, 85 C, 1.14 V) | 1108.5 |
| XMO 1.5 times as wide | 289.5 | 259.7 | 7.05 (fs, 85 C, 1.14 V) | 1087.2 |
| XMO at L=0.5 | 263.1 | 263.1 | 9.44 (fs, -40 C, 1.14 V) | 1124.5 |
| MW1 and MW2 a third as wide | 271.2 | 252.4 | 9.66 (ss_cold) | 1117.8 |
| second stage NMOS at two thirds | 255.0 | 231.5 | 7.22 (fs, 85 C, 1.14 V) | 1102.0 |
| second stage PMOS at four thirds | 260.0 | 246.0 | 8.41 (fs, 85 C, 1.14 V) | 1123.8 |

None was taken. XMO at L=0.5 moves the worst point onto ss_cold, 7 mV from pump_fwd_margin's
270. Narrow well switches let the well creep again at ff_hot (its held run grows to 80 periods).
The weaker pull-down costs 1.1 uA at the weakest point. The stronger pull-up, run at every point,
takes 15 mV off the worst crossing but only 2 mV off sf_cold (255.3 mV), where pump_fwd_margin is
tightest, while fwd_mv rises from 159.8 to 197.4 mV at tt and from 141.2 to 166.8 mV at ff_hot.
It also raises the current at ss_cold from 9.27 to 9.73 uA, and with two of XCA's four units also
removed, in a copy of that run deck (`ngspice -b`, 2026-12-25), it reads 7.17 uA there, so the
halved capacitor would no longer fail pump_iout.

The low-threshold devices cost leakage when hot. With the pump parked (phases held, VNW held at
1.5 VDD through 1 ohm, an operating point on copies of the run decks of `signoff sim
signoff/rbbgen_sky130.toml pump --samples 0` at commit a871471 and at f7d990b, 2026-12-25), the pump draws
1.28 uA out of VNW at ff_hot against 0.14 uA before the mend, and 0.31 uA at tt, 85 C, 1.26 V
against 0.04 uA. The regulation loop has to replace that current, so it counts against the
supply-current row of the top block. With the pump running at fs, 85 C, 1.14 V, about 5 uA
circulates from VNW through MW2 and MW1 (both near Vgs = 0 while the flying nodes sit below VDD)
into the flying nodes (a held run of 15 periods in the same copies, with 0 V sources in series
with the switches' VNW terminals: 5.8 uA through MW2 against 0.14 uA before the mend), so the held current falls from 13.8 to 8.3 uA and the efficiency from 65.0
to 38.9 %, and at fs_hot to 36.4 %, below the 40 % stretch figure. pump_eff reads at least
56.5 % at the other six corners, and its miss at fs_hot stands on `signoff/pending`
(design:stretch:pump_eff_sky130).

## Extracted figures

The mended SKY130 pump and the unchanged SG13G2 pump read as below at each configuration's
corners (runs R and S: `signoff run signoff/rbbgen_sky130.toml -j 7` on the tree of commit
1eff5e2 and `signoff run signoff/rbbgen_sg13g2.toml -j 2` on the tree of commit 7f3933f,
2026-12-25). Both are SIGNOFF
OPEN with drc, lvs, pex, every pump row, every pump range row and every fault passing, and the
open items are rows of cells not built yet and well_load_match_range. Each cell gives SKY130 /
SG13G2. The SG13G2 figures equal those of run O: its cells and GDS are unchanged (the GDS of
rbb_rectifier and rbb_pump compared equal with KLayout's LayoutDiff against the build of
f7d990b).

| Corner | iout_ua | packet_mv | fwd_mv (idle) | fwd_fall_mv | fwd_low_mv | stress_worst_mv | eff_pct | vout_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 15.92 / 12.90 | 4.00 / 3.23 | 159.8 / 152.6 | 159.8 / 152.6 | 159.9 / 153.9 | 1054 / 728 | 64.5 / 66.2 | 2172 / 1557 |
| ss_cold | 9.27 / 8.04 | 2.34 / 2.02 | 245.7 / 185.7 | 250.3 / 185.1 | 245.7 / 178.8 | 1017 / 713 | 60.9 / 62.6 | 2048 / 1461 |
| ff_hot | 21.36 / 16.26 | 5.39 / 4.08 | 141.2 / 133.5 | 141.2 / 133.5 | 141.0 / 134.5 | 1078 / 749 | 60.5 / 67.1 | 2200 / 1631 |
| sf | 19.10 / 11.94 | 4.79 / 2.99 | 229.3 / 164.3 | 229.2 / 164.3 | 228.2 / 164.5 | 1059 / 729 | 67.5 / 65.4 | 2184 / 1555 |
| fs | 12.02 / 13.57 | 3.03 / 3.40 | 145.0 / 160.2 | 145.0 / 160.2 | 145.5 / 167.0 | 1050 / 729 | 56.5 / 66.6 | 2133 / 1558 |
| sf_cold (SKY130) | 11.70 | 2.94 | 252.2 | 257.5 | 251.2 | 992 | 65.0 | 2050 |
| fs_hot (SKY130) | 7.15 | 1.81 | 118.9 | 118.9 | 118.9 | 986 | 36.4 | 1896 |
| limit | at least 6.9 / 6.6 | at most 7.5 | at most 300 | | | at most 1260 / 945 | at least 40 (stretch) | |

fwd_worst_mv, the largest of the three starts, is at most 270 at every corner (pump_fwd_margin).
Over the whole range the SKY130 rows read: fwd_worst_mv at most 275.1 mV (sf_cold, -40 C, 1.26 V),
stress_worst_mv at most 1111.0 mV (ss, -40 C, 1.26 V), iout_ua at least 7.15 uA (fs_hot, 85 C, 1.14 V)
and packet_mv at most 5.57 mV (sf, 85 C, 1.26 V). The capacitor fault is still caught: with XCA
halved, pump_iout reads 4.82 uA at fs_hot and 6.74 uA at ss_cold against 6.9. At ss_cold alone
the ratio of the current to the need is now 9.27 / 6.9 = 1.34, just above the 4/3 of the rule in
Sizing, but halving one capacitor takes 27 % of the current there, more than the quarter that the
rule assumes. fs_hot, where the current is lowest, catches it with a wide margin.

Before the mend, `signoff run signoff/rbbgen_sky130.toml -j 4` and `signoff run
signoff/rbbgen_sg13g2.toml -j 4`, commit ceb56bf, 2026-12-25, parasitics "c" (wiring capacitance), five corners
each; both SIGNOFF OPEN with drc, lvs, pex, the pump rows and the capacitor faults passing
(the open items are the rows of cells not built yet). Each cell gives SKY130 / SG13G2:

| Corner | iout_ua | packet_mv | fwd_mv | stress_mv | eff_pct | vout_mv |
|---|---|---|---|---|---|---|
| tt | 17.66 / 12.90 | 4.45 / 3.23 | 251.0 / 152.6 | 1098.5 / 727.9 | 67.4 / 66.2 | 2225 / 1557 |
| ss_cold | 8.26 / 8.04 | 2.08 / 2.02 | 295.6 / 185.5 | 1049.3 / 712.9 | 61.8 / 62.6 | 2056 / 1461 |
| ff_hot | 24.94 / 16.26 | 6.25 / 4.08 | 202.3 / 133.5 | 1139.5 / 749.3 | 68.7 / 67.1 | 2334 / 1631 |
| sf | 17.26 / 11.94 | 4.34 / 2.99 | 275.0 / 164.3 | 1098.0 / 728.8 | 67.5 / 65.4 | 2225 / 1555 |
| fs | 15.18 / 13.57 | 3.82 / 3.40 | 237.4 / 160.1 | 1098.9 / 728.3 | 66.4 / 66.6 | 2224 / 1558 |
| limit | at least 6.9 / 6.6 | at most 7.5 | at most 300 | at most 1260 / 945 | at least 40 (stretch) | |

On SG13G2 the strength spreads 2.0 times from ss_cold to ff_hot (the architecture's probe
expected about 1.4), and extraction cost 7 % of the ss_cold current (8.65 uA on the schematic).
Layout figures of the same runs: rbb_rectifier 210.8 / 217.7 um2, rbb_pump 5519.8 / 5435.0
um2 with 395.7 / 160.4 fF of wiring. The SKY130 figures before the bench changed, at commit
c6a0e50, are in doc/compute.md (Pump bench with ngspice's own step).

With the three starts (runs N and O: `signoff run signoff/rbbgen_sky130.toml` and `signoff run
signoff/rbbgen_sg13g2.toml`, commit 625d28b, 2026-12-25), the locked corners and the sixth
SKY130 corner read as below. Each cell gives SKY130 / SG13G2. The figures that the table above
also gives are unchanged within 0.2 % (the largest move, SG13G2 stress_mv at fs, 729.4 against
728.3 mV).

| Corner | iout_ua | fwd_mv (idle) | fwd_fall_mv | fwd_low_mv | stress_worst_mv | held_periods |
|---|---|---|---|---|---|---|
| tt | 17.66 / 12.90 | 251.1 / 152.6 | 250.8 / 152.6 | 248.3 / 153.9 | 1098 / 728 | 15 / 15 |
| ss_cold | 8.258 / 8.041 | 295.7 / 185.7 | 307.8 / 185.1 | 295.0 / 178.8 | 1049 / 713 | 15 / 15 |
| ff_hot | 24.94 / 16.26 | 202.3 / 133.5 | 202.3 / 133.5 | 202.4 / 134.5 | 1140 / 749 | 15 / 15 |
| sf | 17.26 / 11.94 | 275.1 / 164.3 | 279.5 / 164.3 | 278.7 / 164.5 | 1098 / 729 | 15 / 15 |
| fs | 15.18 / 13.57 | 237.4 / 160.2 | 237.5 / 160.2 | 237.5 / 167.0 | 1099 / 729 | 15 / 15 |
| sf_cold (SKY130) | 6.794 | 357.7 | 373.0 | 362.1 | 1008 | 80 |

On SKY130 the EN-falling start is the worst at ss_cold (307.8 mV, over the limit) and at
sf_cold, and the low start is no worse than the idle start at ss_cold (295.0 against 295.7 mV),
although DR-14 found 324.5 mV from VDD - 0.3 V. On SG13G2 every start stays under 200 mV. Over
the whole range the crossings give the rest (doc/crossings.md).

Wire resistance was checked once against capacitance only (parasitics "rc" on rbb_pump, a copy
at commit 5e38312, before the driver and well-switch change, 2026-12-24): at ss_cold iout
10.693 against 10.756 uA (c), fwd 450.5 against 454.1 mV; at ff_hot packet 6.495 against
6.516 mV, stress 1283.7 against 1272.8 mV. The figures moved by under 1 %, and the rc run
took about five times as long (323 s against about 65 s of one core at ss_cold), so the
configuration keeps "c". That comparison predates the slower edges, which make wire
resistance matter less, but it was not repeated on c6a0e50.

## Still open for the pump

- Review case 6.1: with one branch transfer per 100 ns, as one transfer per decision gives,
  the pump carries 5.47 uA at ss_cold (schematic, c6a0e50, tper=200n), below the 5.8 uA that
  the load and the divider take: the regulation loop must let both branches transfer each cycle
  (pending design:review:6.1).
- The split-capacitor fallback is not built. The extracted window is open on both kits (SKY130
  9.27 uA at ss_cold and 5.57 mV at most over the range; SG13G2 8.04 uA and 4.08 mV), so it is
  not needed (pending design:review:6.4).
- The idle start's forward bias at -40 C depends on ngspice's gmin, because the wells' idle
  levels are set by picoampere currents. On the mended pump a gmin of 1e-15 S instead of 1e-12 S
  raises fwd_mv by 4.5 to 7.7 mV at ss_cold, sf, -40 C, 1.14 V and sf_cold, -40 C, 1.26 V, and
  leaves fwd_worst_mv unchanged, because the EN-falling start, which sets no well by an operating
  point, is the worst there (copies of the run decks of `signoff sim signoff/rbbgen_sky130.toml
  pump --samples 0` at commit a871471, the pump of run R, with `gmin=1e-15` added to the
  `.option` line, run by `ngspice -b` on 2026-12-25). The rows that hold the margin read fwd_worst_mv.
- The low-threshold rectifier leaks up to 1.28 uA out of VNW at ff_hot with the pump parked, which
  the regulation loop must replace (supply_current of the top block), and at fs, 85 C its
  efficiency falls to 38.9 % (Forward bias: cause and mend).
