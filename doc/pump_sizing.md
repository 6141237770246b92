# Pump sizing by hand (SKY130)

The hand analysis of rbb_pump that the architecture asks for (architecture, Charge pump), and its
comparison with the schematic simulation. Generated figures come from:

| Item | Run |
|---|---|
| Device table | `analysis/sky130_devices.tcl`, written by `tclsh analysis/fit_devices.tcl -j 2` from `benches/dcfit.sp` at tt, ss_cold and ff_hot (commit caf96c8 with the fit deck and scripts of commit 9395c95, 2026-12-24, ngspice-45, one thread per run, `sky130.lib.spice`); unchanged since |
| Hand tables | `tclsh analysis/pump_sizing.tcl` on that table and `cells/rbb_pump.spice` (4 units of cap_mim_m3_1 16 x 16 um per branch), commit 5e38312 plus this change (second model), 2026-12-24 |
| Simulation | `signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner tt,ss_cold,ff_hot -j 2`, commit 5e38312 (bench reads the pump's own current and prints stress_mv; 4 units), 2026-12-24, ngspice-45 |
| Simulated node levels | a copy of each corner's run deck from that run (`spec/pump/CORNER/run.sp`, its `cells.spice` and the run's `.spiceinit`), the held run alone (`.param rhold=1`, `tran 0.2n 3u`, the bench's step): V_low = v(xp.fa) at 2.9999 us and v(xp.fb) at 2.9499 us, 0.1 ns before the edge that lifts each node, V_stop = v(xp.fa) at 2.9499 us and v(xp.fb) at 2.9999 us, and max \|v(xp.fa) - v(xp.fb)\| from 2 us to 3 us; the copy's iout equals the run's to the printed digit. Run output is not committed; `tests/test_hand_vs_sim.sh` makes the ss_cold copy each time it runs |

## Model

Vout = (N+1) VDD - N Vfall - N I / (f C), with B = 2 branches at f = 10 MHz each, the stage
capacitor C from the kit's area and perimeter capacitance at the corner's cap setting (tt
typical, ss_cold low, ff_hot high), and the flying node's top-plate parasitic Cpar (switch
junctions and gates from the fit). Per stage the node lifts by a VDD, a = C / (C + Cpar), and a
transfer moves (C + Cpar) times its fall.

| Kind | Vfall | Threshold used |
|---|---|---|
| nmos_diode | Vtn at Vsb = VNW, Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) (System Integrated Circuit Engineering: Leakage Current Reduction Circuits, section 1) | nfet_01v8 W 4 nf 2 |
| pmos_diode | \|Vtp\| at Vsb = 0 (switched well) | pfet_01v8 W 16 nf 8 |
| pmos_gate, first model (the architecture's premise: refill to VDD) | the output switch's gate rests at VDD, so the flying node stops at the higher of VNW + I R and VDD + \|Vtp\|; Vfall = that floor - VNW | pfet_01v8 W 16 nf 8, R at \|Vgs\| = VDD |
| pmos_gate, second model (the refill level), N = 1 | fixed point of V_low = min(VDD, V_stop - Vtn(Vsb = V_low)) and V_stop = max(VNW + I R, V_low + \|Vtp\|); the node lifts to V_low + a VDD, and a transfer moves (C + Cpar)(V_low + a VDD - V_stop) | the refill nfet W 4 nf 2 (source on the refilled node, body at VSS) with the body-effect form above; the output pfet as in the first model |
| bound beside the second model | as the second model, but the output switch's gate still at its own post-edge low, V_stop - a VDD, while the transfer runs: V_stop = max(VNW + I R, V_stop - a VDD + \|Vtp\|) | the same |

In the second model the refill nfet's gate is the other flying node late in the half period,
after its own transfer, that is V_stop; the output switch's gate is the refilled node, taken at
its final level V_low. The fixed point is found by iteration from the premise (V_low = VDD)
until neither level moves by more than 1 nV, at most 1000 steps; it errors out when it does not
converge. The output switch's gate lies, during a transfer, between its post-edge low
(V_stop - a VDD, the refill not yet begun) and V_low (the refill done), so the second model and
the bound bracket the answer for the same thresholds. Both use the first model's thresholds,
whose definition the fit deck chose before any comparison; no number in them was set from the
simulation.

Thresholds are constant-current values (100 nA x W/L at \|Vds\| = 0.1 V), chosen in the fit
deck before any comparison. The fitted 2psiF is an effective value of the fit; at ss_cold the
pfet's best 2psiF is the grid's lower end (1 mV): its Vt(Vsb) flattens above 1.2 V faster than
the form can follow (fit rms 10 mV). The nmos_diode's Vt at VNW above 1.8 V is extrapolated.
The start-up need is 0.52 V x 200 pF / 100 us + 5 uA + 0.8 uA (the VNW divider at the VDD
divider's current) = 6.84 uA; the locked row pump_iout asks 6.9 uA, and the larger is used.

The stress figure is the largest \|FA - FB\|, reached just after an edge, when one node has
risen from V_low by a VDD and the other has fallen from V_stop by a VDD:
(V_low + a VDD) - (V_stop - a VDD). It is the gate-source voltage of the refill nfet that is on
(gate on the lifted node, source on the fallen one), the source-gate voltage of the output pfet
that is on, and the gate-drain voltage of the other refill nfet. The limit is the cells' build
rule, VDD plus its tolerance, 1.2 V + 5 % = 1.26 V (the row pump_stress), at every corner. The
figure takes the edge as a step: the switches carry no charge while the bottom plates move.

## Tables (printed by `tclsh analysis/pump_sizing.tcl`)

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |
|---|---|---|---|---|
| C per branch, pF (4 units 16 x 16 um) | tt | 2.090 | 2.090 | 2.090 |
| C per branch, pF (4 units 16 x 16 um) | ss_cold | 1.833 | 1.833 | 1.833 |
| C per branch, pF (4 units 16 x 16 um) | ff_hot | 2.386 | 2.386 | 2.386 |
| Top-plate parasitic, fF | tt | 30.1 | 30.1 | 30.1 |
| Top-plate parasitic, fF | ss_cold | 31.2 | 31.2 | 31.2 |
| Top-plate parasitic, fF | ff_hot | 27.7 | 27.7 | 27.7 |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | tt | 0.850 (vtn) | 0.751 (vtp) | 0.201 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ss_cold | 0.959 (vtn) | 1.022 (vtp) | 0.502 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ff_hot | 0.762 (vtn) | 0.495 (vtp) | 0.009 (ir) |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | tt | 1438 | 1514 | 2263 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ss_cold | 1202 | none | none |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ff_hot | 1653 | 1906 | 2401 |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt | 0.00 | 0.00 | 18.32 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ss_cold | 0.00 | 0.00 | 3.70 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ff_hot | 0.00 | 8.21 | 31.68 |
| Packet, one branch transfer on 200 pF, mV | tt | 0.00 | 0.00 | 4.58 |
| Packet, one branch transfer on 200 pF, mV | ss_cold | 0.00 | 0.00 | 0.93 |
| Packet, one branch transfer on 200 pF, mV | ff_hot | 0.00 | 2.05 | 7.92 |
| Corner of least iout | all | all equal | tt, ss_cold | ss_cold |
| Corner of largest packet | all | all equal | ff_hot | ff_hot |
| Start-up need, uA | ss_cold | 6.90 | 6.90 | 6.90 |
| iout / need (fault caught below 4/3) | ss_cold | 0.000 | 0.000 | 0.537 |
| Halved capacitor caught by start-up | ss_cold | 1 | 1 | 1 |
| N needed for the need | ss_cold | none to 32 | none to 32 | none to 32 |
| Open-circuit VNW with that N, mV | ff_hot | none | none | none |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 4 | 6 | 1 |
| Open-circuit VNW with that N, mV | ff_hot | 2927 | 5760 | 2506 |

Figures beside it: need_ua = 6.900, catch_ratio = 0.5367 (iout_ss_cold / need, pmos_gate first
model), catch_limit = 1.3333, fault_caught_by_hand = 1, iout with one branch capacitor halved at
ss_cold 2.618 uA, packet_mv_ff_hot = 7.919.

The gate-driven switch, its two models and the bound (N = 1):

| Figure | Corner | pmos_gate, first model: refill to VDD (premise) | pmos_gate, second model: refill level | bound: switch's gate at its post-edge low |
|---|---|---|---|---|
| V_low, refilled node, V (ends by) | tt | 1.200 (vdd) | 0.968 (vtn) | 0.968 (vtn) |
| V_low, refilled node, V (ends by) | ss_cold | 1.140 (vdd) | 1.140 (vdd) | 0.786 (vtn) |
| V_low, refilled node, V (ends by) | ff_hot | 1.260 (vdd) | 1.139 (vtn) | 1.139 (vtn) |
| V_stop, transfer's end, V (ends by) | tt | 1.951 (vtp) | 1.757 (ir) | 1.757 (ir) |
| V_stop, transfer's end, V (ends by) | ss_cold | 2.162 (vtp) | 2.162 (vtp) | 1.674 (ir) |
| V_stop, transfer's end, V (ends by) | ff_hot | 1.849 (ir) | 1.848 (ir) | 1.848 (ir) |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt | 18.32 | 16.69 | 16.69 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ss_cold | 3.70 | 3.70 | 8.71 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ff_hot | 31.68 | 25.91 | 25.91 |
| Packet, one branch transfer on 200 pF, mV | tt | 4.58 | 4.17 | 4.17 |
| Packet, one branch transfer on 200 pF, mV | ss_cold | 0.93 | 0.93 | 2.18 |
| Packet, one branch transfer on 200 pF, mV | ff_hot | 7.92 | 6.48 | 6.48 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | tt | 2263 | 2263 | 2263 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ss_cold | none | none | 2119 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ff_hot | 2401 | 2401 | 2401 |
| Stress, \|FA - FB\| just after an edge, mV | tt | 1615 | 1577 | 1577 |
| Stress, \|FA - FB\| just after an edge, mV | ss_cold | 1220 | 1220 | 1354 |
| Stress, \|FA - FB\| just after an edge, mV | ff_hot | 1902 | 1782 | 1782 |
| Stress within 1.26 V (1 met, 0 not) | tt | 0 | 0 | 0 |
| Stress within 1.26 V (1 met, 0 not) | ss_cold | 1 | 1 | 0 |
| Stress within 1.26 V (1 met, 0 not) | ff_hot | 0 | 0 | 0 |
| iout / need (fault caught below 4/3) | ss_cold | 0.537 | 0.537 | 1.262 |
| Halved capacitor caught by start-up | ss_cold | 1 | 1 | 1 |

Figures beside it (second model): catch_ratio_refill = 0.5367, fault_caught_by_hand_refill = 1,
packet_mv_ff_hot_refill = 6.478, iout with one branch capacitor halved at ss_cold 2.618 uA (each
branch taken as if its twin were the same size); the bound: catch ratio 1.2617, caught, halved
6.397 uA. stress_limit_mv = 1260.

## Hand against simulation (pmos_gate, VNW held at 1.5 VDD - 50 mV)

| Figure | Corner | First model (refill to VDD) | Second model (refill level) | Bound (gate at post-edge low) | Simulation, 5e38312 | First - sim | Second - sim |
|---|---|---|---|---|---|---|---|
| iout, uA | tt | 18.32 | 16.69 | 16.69 | 18.286 | +0.2 % | -8.7 % |
| iout, uA | ss_cold | 3.70 | 3.70 | 8.71 | 11.645 | -68.2 % | -68.2 % |
| iout, uA | ff_hot | 31.68 | 25.91 | 25.91 | 25.501 | +24.2 % | +1.6 % |
| V_low, V | tt | 1.200 | 0.968 | 0.968 | 0.998 | +20.2 % | -3.0 % |
| V_low, V | ss_cold | 1.140 | 1.140 | 0.786 | 0.913 | +24.9 % | +24.9 % |
| V_low, V | ff_hot | 1.260 | 1.139 | 1.139 | 1.132 | +11.3 % | +0.6 % |
| V_stop, V | tt | 1.951 | 1.757 | 1.757 | 1.750 | +11.5 % | +0.4 % |
| V_stop, V | ss_cold | 2.162 | 2.162 | 1.674 | 1.721 | +25.6 % | +25.6 % |
| V_stop, V | ff_hot | 1.849 | 1.848 | 1.848 | 1.840 | +0.5 % | +0.4 % |
| Packet on 200 pF, mV | ff_hot | 7.92 | 6.48 | 6.48 | 6.372 | +24.3 % | +1.7 % |
| vout open loop at 5 uA, mV | tt / ss_cold / ff_hot | 2263 / none / 2401 | 2263 / none / 2401 | 2263 / 2119 / 2401 | 2258 / 2047 / 2388 | | |
| Largest \|FA - FB\|, mV | tt / ss_cold / ff_hot | 1615 / 1220 / 1902 | 1577 / 1220 / 1782 | 1577 / 1354 / 1782 | 1197 / 1085 / 1259 (held run, from 2 us) | | |

`tests/test_hand_vs_sim.sh` (limit 15 %, ss_cold): hand_vs_sim_ss_cold (first model, 3.703
against 11.645 uA, -68.2 %) fails; hand_vs_sim_refill_ss_cold (second model, the same 3.703 uA)
fails; hand_vs_sim_refill_vlow_ss_cold (second model's V_low 1140.0 mV against the simulated
refill level 913.0 mV, the mean of FA and FB at the end of their refill in the ss_cold copy,
+24.9 %) fails; the self-checks hand_vs_sim_rejects_x2 and hand_vs_sim_rejects_sign pass. The
models were not changed toward the simulation.

### The refill level

The second model matches the simulation where the fitted refill nfet's threshold exceeds the
output pfet's: at tt (Vtn(Vsb = 0.97 V) = 0.79 V against \|Vtp\| = 0.75 V) and at ff_hot (0.71 V
against 0.50 V) the refill stops at V_stop - Vtn, 0.968 V and 1.139 V against 0.998 V and
1.132 V simulated, the transfer ends at VNW + I R, and iout is within 8.7 % and 1.6 %. The
premise's full refill is what made the first model read 24 % high at ff_hot.

At ss_cold the fit gives \|Vtp\| = 1.022 V, above Vtn at any Vsb from 0 to VDD (0.768 V to
0.919 V). Then V_stop = V_low + \|Vtp\| makes V_stop - Vtn(V_low) larger than V_low, each step
of the fixed point raises V_low by \|Vtp\| - Vtn, and the only fixed point is the premise's
(V_low = VDD, V_stop = VDD + \|Vtp\| = 2.162 V, 3.70 uA). The second model therefore does not
reproduce the refill level that motivated it: the simulation refills to 0.913 V and ends each
transfer at 1.721 V.

The reason is in the model's other assumption, that the output switch's gate rests at V_low
while its transfer runs. Both cross-coupled switches are driven by the same voltage, FA - FB
(the output pfet: source FA, gate FB; the refill nfet: gate FA, source FB), so neither can hold
the gap at its own threshold while the other still conducts. In a copy of the ss_cold run deck at a
0.05 ns step (the held run, the edge that lifts A at 2.1 us), FA peaks at 1.989 V 0.78 ns after the
edge, with its bottom plate still rising, FB reaches its least, 0.678 V, at 1.28 ns, and the gap
peaks there at 1.087 V; most of the transfer happens during the edge, while the gate (FB) is
near its post-edge low. Afterwards the gap falls for the whole half period, 0.988 V at +5 ns,
0.917 V at +10 ns, 0.861 V at +20 ns and 0.808 V at the end, with FA falling from 1.80 V
(+5 ns) to 1.72 V and FB rising from 0.71 V (+2 ns) to 0.91 V. The bound, which takes the gate at its post-edge
low, gives V_stop = VNW + I R = 1.674 V, V_low = 0.786 V and 8.71 uA, -25 % against the
simulation: the simulation lies outside the bracket (3.70 to 8.71 uA) that the two
assumptions about the gate make with the constant-current thresholds. The end gap in the
simulation, 0.808 V, is 90 mV below Vtn(Vsb = 0.913 V) = 0.899 V and 0.21 V below \|Vtp\|: both
switches still conduct below their constant-current thresholds through the half period. At
ss_cold iout = B f (C + Cpar)(a VDD - gap at the end), 37.3 uA/V x (1.121 V - gap), the
difference of two near figures, so 10 mV of threshold is about 3 % of current: the bound's end
gap, Vtn(Vsb = 0.786 V) = 0.887 V, lies 79 mV above the simulation's, and those 79 mV are the
bound's -25 %. The fit's figures that the
hand model leaves out are the subthreshold slopes (97 mV/dec nfet, 118 mV/dec pfet at
ss_cold) over the 50 ns half period, the refill nfet's drain-source of 0.23 V (the fit's
threshold is at 0.1 V), and the output pfet's well, which lags its source (fwd_held_mv 279 mV
at ss_cold). The threshold definition stays as the fit deck chose it.

### The stress

By the stress figure (the edge as a step), the second model puts 1.577 V at tt and 1.782 V at
ff_hot across the cross-coupled switches, above the 1.26 V of the build rule, and 1.220 V at
ss_cold, within it; the first model gives 1.615, 1.220 and 1.902 V. This contradicts the
architecture's premise that every gate and drain-source sees at most VDD: with a node refilled
to V_low and lifted by a VDD against the other node fallen from V_stop by a VDD, the gap is
2 a VDD - (V_stop - V_low), which exceeds 1.26 V whenever the transfer ends less than
2 a VDD - 1.26 V above the refill level (1.11 V at tt, 0.98 V at ss_cold, 1.23 V at ff_hot); by
the second model it ends Vtn above it at tt and ff_hot (0.79 V, 0.71 V) and \|Vtp\| = 1.02 V
above it at ss_cold. The simulation, where the switches conduct while the bottom plates
move, shows a smaller largest \|FA - FB\| in the held run: 1.197 V at tt, 1.085 V at ss_cold and
1.259 V at ff_hot, this last 1 mV under the limit; the bench's own stress_mv, over every pair of
nodes that one switch joins and over the open-loop run as well, is 1211.3, 1149.5 and
1284.3 mV, above 1260 mV at ff_hot. The hand figure is an upper bound of the gap; the margin at
ff_hot rests on the edge's finite speed.

The design's earlier figures (commit a75c622, 5 units per branch) were iout tt 17.55, ss_cold
9.15, ff_hot 26.40 uA and packet 6.61 mV at ff_hot, but that bench read the holding source, so
its iout is the pump's current less the 5 uA sink (about 22.6, 14.2 and 31.4 uA of pump
current). The first model at 5 units gives 23.01, 4.79 and 39.54 uA and 9.88 mV.

## Against the architecture's statements

| Statement (architecture, Charge pump) | Hand analysis |
|---|---|
| \|Vth\| of the PMOS from 0.45 V (ff, 85 C) to 0.92 V (ss, -40 C) | constant-current \|Vtp\| 0.495 V to 1.022 V (gm-max 0.657 V to 0.982 V) |
| The diode-connected PMOS needs N = 4 at ss_cold and gives about 4.5 V open circuit at ff | no N up to 32 carries 6.9 uA at ss_cold (each stage gains 0.10 V, and 6.9 uA costs 0.18 V a stage); N = 6 reaches 1.5 VDD - 50 mV at all, and gives 5.76 V open circuit at ff_hot |
| The gate of an output switch rests at the other branch's low level, which is VDD | the refill stops at V_stop - Vtn(Vsb): 0.968 V at tt and 1.139 V at ff_hot by the second model (0.998 V and 1.132 V simulated); at ss_cold the second model keeps VDD, the simulation 0.913 V |
| Flying-node floor at ss_cold about 2.05 V (VDD + \|Vtp\|) | 2.16 V by both models; 1.674 V by the bound; the circuit ends its transfers at 1.721 V |
| Every gate and every drain-source sees at most VDD | not by hand: largest \|FA - FB\| 1.577 V at tt and 1.782 V at ff_hot by the second model (edge as a step), against 1.26 V; the simulation's held run reaches 1.259 V at ff_hot, and the bench's stress_mv 1284.3 mV |
| About 2 pF per branch, little margin on either side | 1.83 to 2.39 pF (4 units); by the second model the ss_cold current 3.70 uA is below the 6.9 uA need and the ff_hot packet 6.48 mV is within the 7.5 mV row; by simulation both rows are met (11.6 uA, 6.37 mV) |
| The halved capacitor is caught only while iout_ss_cold / need < 4/3 | by both models 0.537, caught; by the bound 1.262, caught; by simulation 11.645 / 6.9 = 1.69, not caught (a listed miss for SKY130 under the architecture's rule) |

The Table 1 design of the paper "Reversed Body Bias Generator with Thin Barrier Oxide FDSOI for
Low Voltage Operation" (65 nm FDSOI, VDD 0.4 V, 1 MHz, three stages) is context only and is not
compared here.
