# rbb_pump on SKY130: sizing, design and extracted figures

The charge pump of sourcewell (architecture, Charge pump): two branches driven by
complementary phases, N = 1, cross-coupled NMOS refill switches, and one rbb_rectifier per
branch (a gate-driven PMOS output switch whose well goes to the higher of its flying node and
VNW through two well switches, in its own N-well with an N-tap and a closed substrate ring).
Cells: `cells/sky130/rbb_pump.spice`, `cells/sky130/rbb_rectifier.spice`; layout: `layout/rbb_pump.tcl`,
`layout/rbb_rectifier.tcl` from the primitives in `prims/` (doc/layout.md); bench:
`benches/pump.sp`.

## Rows

| Row | Figure | Limit | Why |
|---|---|---|---|
| pump_iout | iout_ua, the pump's own current into VNW held at 1.5 VDD - 50 mV | at least 6.9 uA | start-up at ss_cold: 0.52 V x 200 pF / 100 us + 5 uA load + the VNW divider |
| pump_packet | packet_mv, one branch transfer's charge at the held VNW over 200 pF | at most 7.5 mV | half the 15 mV packet-train budget |
| pump_fwd | fwd_mv, largest P+ to N-well forward bias on either rectifier, open loop from VNW = VDD and held | at most 300 mV | no P+ region may inject into the switched well |
| pump_stress | stress_mv, largest voltage across a gate or drain-source of the refill, output and well switches | at most 1260 mV | the cells' build rule: no more than VDD plus its tolerance (1.2 V + 5 %) |
| pump_eff | eff_pct, output power into the held VNW over VDD power | at least 40 % (stretch) | |

The bench reads iout_ua and packet_mv on the pump's own output current (a 0 V source in
series with its VNW port), so the 5 uA sink does not count against it: the 6.9 uA row
already holds the load, and the packet row is the whole transfer, as with no load. Before
commit 784f41e the bench read the holding source's current, net of the sink, which understated
both the current and the packet by 5 uA (1.25 mV); the hand analysis's first comparison showed
the gap.

## Bench

`benches/pump.sp` leaves the time step to ngspice (at most 2 ns, with `trtol=1`) and reads
every figure over whole clock periods, so it holds at any tper. It runs in four parts:

| Part | Length | Figures |
|---|---|---|
| Start-up, open loop from VNW = VDD into 200 pF and 5 uA | 20 periods, and the first 2 periods again at a 20 ps step | fwd_open_mv, stress_mv |
| VNW held at 1.5 VDD - 50 mV through 1 ohm | 15 periods, read over the last 5 | iout_ua, packet_mv, idd_ua, eff_pct, fwd_held_mv, stress_mv |
| Settled output, six secant steps | 7 periods each, read over the last 2 | vout_mv, ripple_mv, and the end of the open loop for fwd_open_mv and stress_mv |

At 100 ns that is 7.9 us in all. packet_mv takes the larger charge of two half-period windows
that start on the phase edges of period 10 of the held run (A in the first half, B in the
second). `tests/test_pump_windows.sh` runs the bench at tper = 200 ns and checks that each
window holds half of iout x tper within 5 %, with the pump current at the window edges
within 5 % of its peak. The old fixed windows (2 us to 2.05 us to 2.1 us) fail that check, because
at 200 ns window B holds no transfer.

The settled output is not waited for. At ss_cold the pump's current falls by only about
4.5 uA per volt below 1.8 V, so the output time constant is tens of microseconds, and 30 us
of open loop ended at 1.74 V, still rising at 13 mV/us. Instead you find it from the pump's
own current. VNW is held at a trial level, and after 5 periods the current is read over 2.
The first two levels are the held run's and a point two thirds of the way from it to 2 VDD,
and each next level is the secant estimate of where the current equals iload. vout_mv is the
estimate after the sixth step. The run is voided (an `Error:` line) if the last current is
more than 1 % off iload. ripple_mv is the peak-to-peak, over the last two periods of that run,
of the pump's charge about its mean, divided by 200 pF.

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

`tclsh analysis/pump_sizing.tcl` evaluates Vout = (N+1) VDD - N Vfall - N I/(f C) with the
device figures that `analysis/fit_devices.tcl` fits from `benches/dcfit.sp` (body effect in the
form of Leakage Current Reduction Circuits, section 1). Full tables, models and the comparison
with the simulation: doc/pump_sizing.md. The kinds side by side, 4 MIM units (16 x 16 um) per
branch, VNW held at 1.5 VDD - 50 mV (hand figures, commit c6a0e50 with the width fix of
a1c3424, 2026-12-25):

| Figure | Corner | NMOS diode (body effect) | diode-connected PMOS, switched well | gate-driven PMOS (chosen) |
|---|---|---|---|---|
| Vfall, V | tt / ss_cold / ff_hot | 0.850 / 0.959 / 0.762 | 0.751 / 1.022 / 0.495 | 0.201 / 0.502 / 0.009 |
| iout, uA | tt / ss_cold / ff_hot | 0 / 0 / 0 | 0 / 0 / 7.60 | 17.86 / 3.06 / 31.35 |
| packet at ff_hot, mV | ff_hot | 0 | 1.90 | 7.84 |
| N that reaches 1.5 VDD - 50 mV at ss_cold | ss_cold | 4 | 7 | 1 |
| open-circuit VNW at ff_hot with that N, mV | ff_hot | 2880 | 6409 | 2491 |

The NMOS diode and the diode-connected PMOS lose a whole threshold per stage (the NMOS's
grown by the body effect at VNW), so at N = 1 neither reaches 1.5 VDD - 50 mV at ss_cold, and
with the N they need the fast corner's open-circuit output passes the 1.8 V devices' ratings
by far (the architecture's reason for the gate-driven switch). The seed paper's Table 1 is
context only and is not compared.

The hand figure for the chosen kind at ss_cold is a listed miss (tests/misses,
hand_vs_sim_ss_cold): 3.06 uA by hand against 9.13 uA on the schematic (c6a0e50). The model
takes the refill to VDD and the switch's floor at VDD + |Vtp| with the edge as a step; the
simulation shows the refill stopping below VDD and about half of each transfer happening during
the few-ns edge. A bound with the switch's gate at its post-edge low gives 8.15 uA (-11 %); it
is reported beside the models, not used as the test's figure. At tt and ff_hot the second model
(refill level) lies within 10 % of the simulation (doc/pump_sizing.md).

## Sizing

| Quantity | Value | From |
|---|---|---|
| N | 1 | architecture, Charge pump |
| C per branch | 4 units of cap_mim_m3_1, 16 x 16 um: 2.09 pF typical, 1.83 pF cap low, 2.39 pF cap high | studies/pump_cap_sweep.sh |
| Output switch XMO | pfet_01v8 W=16 nf=8 L=0.15 | |
| Well switches XMW1, XMW2 | pfet_01v8 W=24 nf=6 L=0.15 | studies/pump_fwd_attempts.sh (H, J) and extracted W=16/24/32 below |
| Refill switches | nfet_01v8 W=4 nf=2 L=0.15 | |
| Second driver stage | pfet W=3 nf=2, nfet W=1.5 nf=1: bottom-plate edges of 7 to 10 ns | studies/pump_driver_sweep.sh |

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
(commit c6a0e50). Its margin on pump_fwd at ss_cold is 11 mV (3.7 %).

## Extracted figures

`signoff run signoff/rbbgen_sky130.toml -j 6`, commit c6a0e50, 2026-12-25 (ended 00:04 UTC),
parasitics "c" (wiring capacitance), five corners; SIGNOFF OPEN with drc, lvs, pex, the pump
rows and the fault passing:

| Corner | iout_ua | packet_mv | fwd_mv | stress_mv | eff_pct |
|---|---|---|---|---|---|
| tt | 17.72 | 4.45 | 240.3 | 1102.7 | 67.5 |
| ss_cold | 8.27 | 2.09 | 289.2 | 1004.5 | 61.8 |
| ff_hot | 25.01 | 6.28 | 199.9 | 1147.7 | 68.6 |
| sf | 17.29 | 4.35 | 274.8 | 1098.1 | 67.4 |
| fs | 15.22 | 3.81 | 232.5 | 1100.0 | 66.2 |
| limit | at least 6.9 | at most 7.5 | at most 300 | at most 1260 | at least 40 (stretch) |

Layout figures of the same run: rbb_rectifier 210.8 um2 with 47.7 fF of wiring, rbb_pump
5519.8 um2 with 395.7 fF of wiring.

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
- The split-capacitor fallback is not built; the extracted window is open (8.27 uA at ss_cold,
  6.28 mV at ff_hot), so it is not needed (pending design:review:6.4).
