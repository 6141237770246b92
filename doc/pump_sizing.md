# Pump sizing by hand

The hand analysis of rbb_pump that the architecture asks for (architecture, Charge pump), and its
comparison with the schematic simulation. Both scripts take the kit as their first argument
(`tclsh analysis/fit_devices.tcl sky130|sg13g2 -j 2`, `tclsh analysis/pump_sizing.tcl sky130|sg13g2`).
The SKY130 pump comes first, and SG13G2 has its own section at the end. The SKY130 figures come from:

| Item | Run |
|---|---|
| Device table | `analysis/sky130_devices.tcl`, written by `tclsh analysis/fit_devices.tcl -j 2` from `benches/dcfit.sp` at tt, ss_cold and ff_hot (commit caf96c8 with the fit deck and scripts of commit 9395c95, 2026-12-24, ngspice-45, one thread per run, `sky130.lib.spice`); unchanged since |
| Hand tables | `tclsh analysis/pump_sizing.tcl` on that table, `cells/sky130/rbb_pump.spice` (4 units of cap_mim_m3_1 16 x 16 um per branch) and `cells/sky130/rbb_rectifier.spice` (output switch W=16, well switches XMW1/XMW2 W=24 nf=6), commit c6a0e50 plus this change (the top-plate parasitic reads the well switches' width from the cell; it took 2 um before), 2026-12-25 |
| Simulation | `signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner C --out build/hand3/sim_C -j 1`, one run for each C of tt, ss_cold, ff_hot, commit c6a0e50 (second driver stage XD2P W=3 nf=2, XD2N W=1.5 nf=1; well switches W=24 nf=6), 2026-12-25, ngspice-45; every row of the bench met at the three corners |
| Simulated node levels | a copy of each corner's run deck from that run (`spec/pump/C/run.sp`, its `cells.spice` and the run's `.spiceinit`), the held run alone (`.param rhold=1`, `tran 0.2n 3u`, the bench's step): V_low = v(xp.fa) at 2.9999 us and v(xp.fb) at 2.9499 us, 0.1 ns before the edge that lifts each node, V_stop = v(xp.fa) at 2.9499 us and v(xp.fb) at 2.9999 us, and max \|v(xp.fa) - v(xp.fb)\| from 2 us to 3 us; for the edge at 2.9 us (PHA rises, A lifted): the 10 % and 90 % crossings of v(xp.ba), the largest FA and least FB from 2.9 to 2.95 us, and the charge through VM up to the 90 % crossing over that of the half period; v(xp.nwa) at 2.9499 us (ss_cold). The copy's iout equals the run's to the printed digit (17.897, 9.1258, 24.790 uA). A copy at `tran 0.05n` (ss_cold) gives the same levels within 1 mV and the least of FB 16 mV higher. Run output is not committed; `tests/test_hand_vs_sim.sh` makes the ss_cold copy each time it runs |
| The same with the kit argument | `tclsh analysis/fit_devices.tcl sky130 -j 2` and `tclsh analysis/pump_sizing.tcl sky130`, commit f575fb4 plus the kit argument, 2026-12-25, ngspice-45: the refit gives every figure of the device table to the printed digit, and the hand output gives every line below, with the units_needed_* lines added |
| What each change did | the same copies with the cells edited back to the sizes of 5e38312 (drivers XD2P W=12 nf=4, XD2N W=6 nf=2; well switches W=2 nf=1): both back, only the drivers new, only the well switches new; the whole deck (open loop and held run) and the held copy above, commit c6a0e50, 2026-12-25, ngspice-45. The copy with both back gives the 5e38312 figures of the earlier edition of this document to the printed digit (iout 18.286, 11.645, 25.501 uA; V_low 0.998, 0.913, 1.132 V; stress_mv 1211.3, 1149.5, 1284.3) |

## Model

Vout = (N+1) VDD - N Vfall - N I / (f C), with B = 2 branches at f = 10 MHz each, the stage
capacitor C from the kit's area and perimeter capacitance at the corner's cap setting (tt
typical, ss_cold low, ff_hot high), and the flying node's top-plate parasitic Cpar (switch
junctions and gates from the fit; the well switches' share scaled from the fit's pfet by their
width, which the script reads from `cells/sky130/rbb_rectifier.spice`). Per stage the node lifts by a VDD,
a = C / (C + Cpar), and a transfer moves (C + Cpar) times its fall.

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

## Tables (printed by `tclsh analysis/pump_sizing.tcl sky130`)

Against the earlier edition (5e38312), only the top-plate parasitic changed: the well switches
of W=24 make it 61.0, 62.8 and 56.1 fF (was 30.1, 31.2 and 27.7 fF), a falls by 1.1 to 1.6 % (0.986 to 0.972 at
tt), and each pmos_gate current drops by 0.3 to 0.65 uA; the pmos_diode now needs N = 7 to
reach the held point (was 6). The drivers are not in the hand model.

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |
|---|---|---|---|---|
| C per branch, pF (4 units 16 x 16 um) | tt | 2.090 | 2.090 | 2.090 |
| C per branch, pF (4 units 16 x 16 um) | ss_cold | 1.833 | 1.833 | 1.833 |
| C per branch, pF (4 units 16 x 16 um) | ff_hot | 2.386 | 2.386 | 2.386 |
| Top-plate parasitic, fF | tt | 61.0 | 61.0 | 61.0 |
| Top-plate parasitic, fF | ss_cold | 62.8 | 62.8 | 62.8 |
| Top-plate parasitic, fF | ff_hot | 56.1 | 56.1 | 56.1 |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | tt | 0.850 (vtn) | 0.751 (vtp) | 0.201 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ss_cold | 0.959 (vtn) | 1.022 (vtp) | 0.502 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ff_hot | 0.762 (vtn) | 0.495 (vtp) | 0.009 (ir) |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | tt | 1423 | 1499 | 2248 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ss_cold | 1187 | none | none |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ff_hot | 1641 | 1893 | 2387 |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt | 0.00 | 0.00 | 17.86 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ss_cold | 0.00 | 0.00 | 3.06 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ff_hot | 0.00 | 7.60 | 31.35 |
| Packet, one branch transfer on 200 pF, mV | tt | 0.00 | 0.00 | 4.46 |
| Packet, one branch transfer on 200 pF, mV | ss_cold | 0.00 | 0.00 | 0.76 |
| Packet, one branch transfer on 200 pF, mV | ff_hot | 0.00 | 1.90 | 7.84 |
| Corner of least iout | all | all equal | tt, ss_cold | ss_cold |
| Corner of largest packet | all | all equal | ff_hot | ff_hot |
| Start-up need, uA | ss_cold | 6.90 | 6.90 | 6.90 |
| iout / need (fault caught below 4/3) | ss_cold | 0.000 | 0.000 | 0.443 |
| Halved capacitor caught by start-up | ss_cold | 1 | 1 | 1 |
| N needed for the need | ss_cold | none to 32 | none to 32 | none to 32 |
| Open-circuit VNW with that N, mV | ff_hot | none | none | none |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 4 | 7 | 1 |
| Open-circuit VNW with that N, mV | ff_hot | 2880 | 6409 | 2491 |

Figures beside it: well_switch_w_um = 24, need_ua = 6.900, catch_ratio = 0.4431
(iout_ss_cold / need, pmos_gate first model), catch_limit = 1.3333, fault_caught_by_hand = 1,
iout with one branch capacitor halved at ss_cold 1.972 uA, packet_mv_ff_hot = 7.837.

The gate-driven switch, its two models and the bound (N = 1):

| Figure | Corner | pmos_gate, first model: refill to VDD (premise) | pmos_gate, second model: refill level | bound: switch's gate at its post-edge low |
|---|---|---|---|---|
| V_low, refilled node, V (ends by) | tt | 1.200 (vdd) | 0.968 (vtn) | 0.968 (vtn) |
| V_low, refilled node, V (ends by) | ss_cold | 1.140 (vdd) | 1.140 (vdd) | 0.785 (vtn) |
| V_low, refilled node, V (ends by) | ff_hot | 1.260 (vdd) | 1.139 (vtn) | 1.139 (vtn) |
| V_stop, transfer's end, V (ends by) | tt | 1.951 (vtp) | 1.757 (ir) | 1.757 (ir) |
| V_stop, transfer's end, V (ends by) | ss_cold | 2.162 (vtp) | 2.162 (vtp) | 1.673 (ir) |
| V_stop, transfer's end, V (ends by) | ff_hot | 1.849 (ir) | 1.847 (ir) | 1.847 (ir) |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt | 17.86 | 16.21 | 16.21 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ss_cold | 3.06 | 3.06 | 8.15 |
| iout at VNW = 1.5 VDD - 50 mV, uA | ff_hot | 31.35 | 25.51 | 25.51 |
| Packet, one branch transfer on 200 pF, mV | tt | 4.46 | 4.05 | 4.05 |
| Packet, one branch transfer on 200 pF, mV | ss_cold | 0.76 | 0.76 | 2.04 |
| Packet, one branch transfer on 200 pF, mV | ff_hot | 7.84 | 6.38 | 6.38 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | tt | 2248 | 2248 | 2248 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ss_cold | none | none | 2103 |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | ff_hot | 2387 | 2387 | 2387 |
| Stress, \|FA - FB\| just after an edge, mV | tt | 1581 | 1543 | 1543 |
| Stress, \|FA - FB\| just after an edge, mV | ss_cold | 1183 | 1183 | 1317 |
| Stress, \|FA - FB\| just after an edge, mV | ff_hot | 1873 | 1753 | 1753 |
| Stress within 1.26 V (1 met, 0 not) | tt | 0 | 0 | 0 |
| Stress within 1.26 V (1 met, 0 not) | ss_cold | 1 | 1 | 0 |
| Stress within 1.26 V (1 met, 0 not) | ff_hot | 0 | 0 | 0 |
| iout / need (fault caught below 4/3) | ss_cold | 0.443 | 0.443 | 1.181 |
| Halved capacitor caught by start-up | ss_cold | 1 | 1 | 1 |

Figures beside it (second model): catch_ratio_refill = 0.4431, fault_caught_by_hand_refill = 1,
packet_mv_ff_hot_refill = 6.377, iout with one branch capacitor halved at ss_cold 1.972 uA (each
branch taken as if its twin were the same size); the bound: catch ratio 1.1809, caught, halved
5.839 uA. stress_limit_mv = 1260.

## Hand against simulation (pmos_gate, VNW held at 1.5 VDD - 50 mV)

| Figure | Corner | First model (refill to VDD) | Second model (refill level) | Bound (gate at post-edge low) | Simulation, c6a0e50 | First - sim | Second - sim |
|---|---|---|---|---|---|---|---|
| iout, uA | tt | 17.86 | 16.21 | 16.21 | 17.897 | -0.2 % | -9.5 % |
| iout, uA | ss_cold | 3.06 | 3.06 | 8.15 | 9.126 | -66.5 % | -66.5 % |
| iout, uA | ff_hot | 31.35 | 25.51 | 25.51 | 24.790 | +26.5 % | +2.9 % |
| V_low, V | tt | 1.200 | 0.968 | 0.968 | 1.016 | +18.1 % | -4.7 % |
| V_low, V | ss_cold | 1.140 | 1.140 | 0.785 | 1.068 | +6.7 % | +6.7 % |
| V_low, V | ff_hot | 1.260 | 1.139 | 1.139 | 1.129 | +11.6 % | +0.9 % |
| V_stop, V | tt | 1.951 | 1.757 | 1.757 | 1.766 | +10.5 % | -0.5 % |
| V_stop, V | ss_cold | 2.162 | 2.162 | 1.673 | 1.929 | +12.1 % | +12.1 % |
| V_stop, V | ff_hot | 1.849 | 1.847 | 1.847 | 1.840 | +0.5 % | +0.4 % |
| Packet on 200 pF, mV | ff_hot | 7.84 | 6.38 | 6.38 | 6.197 | +26.5 % | +2.9 % |
| vout open loop at 5 uA, mV | tt / ss_cold / ff_hot | 2248 / none / 2387 | 2248 / none / 2387 | 2248 / 2103 / 2387 | 2245 / 1830 / 2362 | | |
| Largest \|FA - FB\|, mV | tt / ss_cold / ff_hot | 1581 / 1183 / 1873 | 1543 / 1183 / 1753 | 1543 / 1317 / 1753 | 1049 / 1004 / 1043 (held run, from 2 us) | | |
| Bench stress_mv (every pair one switch joins, open loop and held) | tt / ss_cold / ff_hot | | | | 1155.6 / 1021.3 / 1192.5 | | |

`tests/test_hand_vs_sim.sh` (limit 15 %, ss_cold), run on c6a0e50 plus this change:
hand_vs_sim_ss_cold (first model, 3.058 against 9.1258 uA, -66.5 %) fails;
hand_vs_sim_refill_ss_cold (second model, the same 3.058 uA) fails;
hand_vs_sim_refill_vlow_ss_cold (second model's V_low 1140.0 mV against the simulated refill
level 1068.3 mV, +6.7 %) now passes (it failed at 5e38312, 1140.0 against 913.0 mV); the
self-checks hand_vs_sim_rejects_x2 and hand_vs_sim_rejects_sign pass. The models were not
changed toward the simulation: the V_low case passes because the simulated level moved (below).

### The refill level

The second model matches the simulation where the fitted refill nfet's threshold exceeds the
output pfet's: at tt (Vtn(Vsb = 0.97 V) = 0.79 V against \|Vtp\| = 0.75 V) and at ff_hot (0.71 V
against 0.50 V) the refill stops at V_stop - Vtn, 0.968 V and 1.139 V against 1.016 V and
1.129 V simulated, the transfer ends at VNW + I R (1.757 V and 1.847 V against 1.766 V and
1.840 V), and iout is within -9.5 % and +2.9 %. The premise's full refill is what makes the
first model read 26.5 % high at ff_hot.

At ss_cold the fit gives \|Vtp\| = 1.022 V, above Vtn at any Vsb from 0 to VDD (0.768 V to
0.919 V). Then V_stop = V_low + \|Vtp\| makes V_stop - Vtn(V_low) larger than V_low, each step
of the fixed point raises V_low by \|Vtp\| - Vtn, and the only fixed point is the premise's
(V_low = VDD = 1.140 V, V_stop = VDD + \|Vtp\| = 2.162 V, 3.06 uA). The simulation now refills
to 1.068 V and ends each transfer at 1.929 V (at 5e38312: 0.913 V and 1.721 V), so the model's
levels are 6.7 % and 12.1 % high while its current is 66.5 % low. The current is the difference
of two near figures: iout = B f (C + Cpar)(a VDD - gap at the end) = 37.9 uA/V x (1.102 V - gap),
where the gap at the end of the half period is V_stop - V_low, 0.861 V in the simulation
(9.15 uA by this form, 9.126 uA simulated) and \|Vtp\| = 1.022 V in the model.

The copies with one change each say where the move came from: with only the new drivers the
ss_cold levels stay at 0.915 V and 1.743 V, with only the new well switches they rise to 1.059 V
and 1.900 V. At the end of a transfer (2.9499 us) the output pfet's well NWA sat at 1.523 V
under its source FA at 1.721 V with the W=2 well switches, a forward body bias of 0.20 V that
lowers \|Vtp\|; with W=24 it sits at 1.924 V against FA at 1.929 V, the well at the source as
the model takes it, and the transfer ends 0.21 V higher. The refill level follows, since the
refill nfet's gate is the other node at V_stop.

The bound, which takes the output switch's gate at its post-edge low, gives V_stop = VNW + I R =
1.673 V, V_low = 0.785 V and 8.15 uA, -10.7 % against the simulation, which still lies outside
the bracket (3.06 to 8.15 uA) that the two assumptions about the gate make with the
constant-current thresholds. The simulated end gap, 0.861 V, is 52 mV below Vtn(Vsb = 1.068 V) =
0.913 V and 0.16 V below \|Vtp\|: both switches still conduct below their constant-current
thresholds through the half period. The bound's end gap, Vtn(Vsb = 0.785 V) = 0.887 V, lies
26 mV above the simulation's, which is 1.0 uA at 37.9 uA/V, the bound's -10.7 %. The fit's
figures that the hand model leaves out are the subthreshold slopes (97 mV/dec nfet, 118 mV/dec
pfet at ss_cold) over the 50 ns half period, the refill nfet's drain-source, now VDD - V_low =
0.07 V (the fit's threshold is at 0.1 V), and the well's lag during the edge (fwd_held_mv
145.5 mV at ss_cold, was 278.8 mV). The threshold definition stays as the fit deck chose it.

### The stress

By the stress figure (the edge as a step), the second model puts 1.543 V at tt and 1.753 V at
ff_hot across the cross-coupled switches, above the 1.26 V of the build rule, and 1.183 V at
ss_cold, within it; the first model gives 1.581, 1.183 and 1.873 V. This contradicts the
architecture's premise that every gate and drain-source sees at most VDD: with a node refilled
to V_low and lifted by a VDD against the other node fallen from V_stop by a VDD, the gap is
2 a VDD - (V_stop - V_low), which exceeds 1.26 V whenever the transfer ends less than
2 a VDD - 1.26 V above the refill level (1.07 V at tt, 0.94 V at ss_cold, 1.20 V at ff_hot); by
the second model it ends Vtn above it at tt and ff_hot (0.79 V, 0.71 V) and \|Vtp\| = 1.02 V
above it at ss_cold. The simulation of c6a0e50 shows a largest \|FA - FB\| in the held run of
1.049 V at tt, 1.004 V at ss_cold and 1.043 V at ff_hot (5e38312: 1.197, 1.085 and 1.259 V);
the bench's own stress_mv, over every pair of nodes that one switch joins and over the open-loop
run as well, is 1155.6, 1021.3 and 1192.5 mV (5e38312: 1211.3, 1149.5 and 1284.3 mV), within
1260 mV at every corner, by 67.5 mV at ff_hot. The hand figure is an upper bound of the gap,
by the second model 0.18 V (ss_cold) to 0.71 V (ff_hot) above the held run's; the margin rests
on the edge's speed.

### The edge

The hand model takes each edge as a step: the bottom plate moves by VDD before any switch
conducts, so the lifted node reaches V_low + a VDD while the other falls to V_stop - a VDD.
The drivers of c6a0e50 give that up on purpose. In the held run the lifted bottom plate takes
7.6 ns (tt), 10.3 ns (ss_cold) and 7.4 ns (ff_hot) from 10 % to 90 % of VDD (5e38312: 1.8 ns at
tt, 1.7 ns at ff_hot), and 54 %, 46 % and 65 % of the branch's transfer charge reaches VNW
before the plate gets to 90 %. The switches conduct during the edge, so the lifted node never
gets a VDD above V_low: FA peaks at 1.847, 1.961 and 1.938 V against the step's 2.182, 2.170
and 2.360 V. With the simulation's own V_low and V_stop the step figure is 1.582, 1.344 and
1.751 V; the simulated gap is 1.049, 1.004 and 1.043 V. The edge, not the levels, is what made
the stress fall, and a little under half of the forward bias's fall (fwd_mv 263.7, 255.5 and 207.9 mV,
was 471.5, 440.6 and 414.9 mV; the wider well switches give the rest, table below). The hand model carries no edge time, no driver strength and no current during
the edge: its stress is the step's, it cannot say how slow an edge is slow enough, and it gives
no forward bias at all.

### What each change did

The copies with one change each put the stress drop on the drivers, and the forward-bias drop on
both changes about equally; the new well switches alone raise the held gap slightly, and they,
not the drivers, move the ss_cold levels (The refill level).

| Copy of the run deck (cells) | Corner | iout, uA | V_low / V_stop, V | Largest \|FA - FB\|, held, mV | stress_mv | fwd_mv |
|---|---|---|---|---|---|---|
| 5e38312 sizes (fast edges, well switches W=2) | tt | 18.286 | 0.998 / 1.750 | 1197 | 1211.3 | 471.5 |
| new drivers only | tt | 17.947 | 0.996 / 1.753 | 1052 | 1162.4 | 379.3 |
| new well switches only | tt | 18.483 | 1.016 / 1.757 | 1218 | 1234.8 | 372.7 |
| c6a0e50 (both) | tt | 17.897 | 1.016 / 1.766 | 1049 | 1155.6 | 263.7 |
| 5e38312 sizes (fast edges, well switches W=2) | ss_cold | 11.645 | 0.913 / 1.721 | 1085 | 1149.5 | 440.6 |
| new drivers only | ss_cold | 10.589 | 0.915 / 1.743 | 1009 | 1059.6 | 356.0 |
| new well switches only | ss_cold | 10.056 | 1.059 / 1.900 | 1117 | 1164.7 | 340.8 |
| c6a0e50 (both) | ss_cold | 9.126 | 1.068 / 1.929 | 1004 | 1021.3 | 255.5 |
| 5e38312 sizes (fast edges, well switches W=2) | ff_hot | 25.501 | 1.132 / 1.840 | 1259 | 1284.3 | 414.9 |
| new drivers only | ff_hot | 25.100 | 1.127 / 1.840 | 1058 | 1209.4 | 324.3 |
| new well switches only | ff_hot | 25.210 | 1.134 / 1.840 | 1262 | 1293.4 | 304.3 |
| c6a0e50 (both) | ff_hot | 24.790 | 1.129 / 1.840 | 1043 | 1192.5 | 207.9 |

The design's earlier figures (commit a75c622, 5 units per branch) were iout tt 17.55, ss_cold
9.15, ff_hot 26.40 uA and packet 6.61 mV at ff_hot, but that bench read the holding source, so
its iout is the pump's current less the 5 uA sink (about 22.6, 14.2 and 31.4 uA of pump
current). The first model at 5 units gave 23.01, 4.79 and 39.54 uA and 9.88 mV (with the well
switches then taken at 2 um).

## Against the architecture's statements

| Statement (architecture, Charge pump) | Hand analysis |
|---|---|
| \|Vth\| of the PMOS from 0.45 V (ff, 85 C) to 0.92 V (ss, -40 C) | constant-current \|Vtp\| 0.495 V to 1.022 V (gm-max 0.657 V to 0.982 V) |
| The diode-connected PMOS needs N = 4 at ss_cold and gives about 4.5 V open circuit at ff | no N up to 32 carries 6.9 uA at ss_cold (each stage gains 0.08 V, and 6.9 uA costs 0.18 V a stage); N = 7 reaches 1.5 VDD - 50 mV at all, and gives 6.41 V open circuit at ff_hot |
| The gate of an output switch rests at the other branch's low level, which is VDD | the refill stops at V_stop - Vtn(Vsb): 0.968 V at tt and 1.139 V at ff_hot by the second model (1.016 V and 1.129 V simulated); at ss_cold the second model keeps VDD, 1.140 V, the simulation 1.068 V |
| Flying-node floor at ss_cold about 2.05 V (VDD + \|Vtp\|) | 2.16 V by both models; 1.673 V by the bound; the circuit ends its transfers at 1.929 V |
| Every gate and every drain-source sees at most VDD | not by hand: largest \|FA - FB\| 1.543 V at tt and 1.753 V at ff_hot by the second model (edge as a step), against 1.26 V; in simulation, with edges of 7 to 10 ns, the held run reaches 1.049 V and the bench's stress_mv 1192.5 mV (ff_hot) |
| About 2 pF per branch, little margin on either side | 1.83 to 2.39 pF (4 units); by the second model the ss_cold current 3.06 uA is below the 6.9 uA need and the ff_hot packet 6.38 mV is within the 7.5 mV row; by simulation both rows are met (9.13 uA, 6.20 mV) |
| The halved capacitor is caught only while iout_ss_cold / need < 4/3 | by both models 0.443, caught; by the bound 1.181, caught; by simulation 9.126 / 6.9 = 1.323, 0.8 % under 4/3, caught by this rule (at 5e38312 11.645 / 6.9 = 1.69, not caught) |

The Table 1 design of the paper "Reversed Body Bias Generator with Thin Barrier Oxide FDSOI for
Low Voltage Operation" (65 nm FDSOI, VDD 0.4 V, 1 MHz, three stages) is context only and is not
compared here.

## SG13G2

The SG13G2 pump is the same circuit at VDD 0.9 V: two branches at 10 MHz each, N = 1, 4 units of
cap_cmim 16 x 16 um per branch, output switch sg13_lv_pmos w=16u ng=8, well switches w=24u ng=6,
refill switch sg13_lv_nmos w=4u ng=2, all at l=0.13u. The model is the one above, with the
kit's own device table and its own rows: the start-up need is
(0.5 x 0.855 V - 50 mV) x 200 pF / 100 us + 5 uA + 0.8 uA = 6.555 uA, which the row pump_iout
rounds up to 6.6 uA, and the stress limit is the row pump_stress, 945 mV.

| Item | Run |
|---|---|
| Device table | `analysis/sg13g2_devices.tcl`, written by `tclsh analysis/fit_devices.tcl sg13g2 -j 2` (`make analysis/sg13g2_devices.tcl`) from `benches/dcfit_sg13g2.sp` at tt, ss_cold and ff_hot, commit f575fb4 plus the kit argument, 2026-12-25, ngspice-45, one thread per run, `cornerMOSlv.lib` with the kit's PSP 103 OSDI models, MIM figures from `cornerCAP.lib` and `capacitors_mod.lib` |
| Hand tables | `tclsh analysis/pump_sizing.tcl sg13g2` on that table and the cells `cells/sg13g2/rbb_pump.spice` and `cells/sg13g2/rbb_rectifier.spice` of f575fb4, same commit and date |
| Simulation | `signoff sim signoff/rbbgen_sg13g2.toml pump --schematic --corner ss_cold --samples 0 --out build/hand_sg13g2/sim_ss_cold`, commit f575fb4, 2026-12-25, ngspice-45, 34 s; every row of the bench met |
| Simulated node levels | a copy of that run's deck, its `cells.spice` and `.spiceinit`, the held run alone with the measures that `tests/test_hand_vs_sim.sh` takes for SKY130 (V_low 0.1 ns before the edge that lifts each node, V_stop 0.1 ns before the other edge, largest \|FA - FB\| from 2 us to 3 us); its iout equals the run's to the printed digit |

### Device table

The fit deck is the SKY130 one with the kit's devices and names. Thresholds are constant-current
values (100 nA x W/L at \|Vds\| = 0.1 V), fitted to the lecture notes' body-effect form over
Vsb = 0 to 1.8 V. Every fit lies inside the 2psiF grid, with an rms error below 0.2 mV.

| Corner | VDD, V | Temp, C | cap | Vt0 n, V | gamma n | 2psiF n, V | \|Vtp\| p, V | gamma p | 2psiF p, V | Ron n / p, kOhm per square | cap_cmim area, fF/um2 | C per branch, pF | Top-plate parasitic, fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.900 | 27 | typ | 0.430 | 0.227 | 0.740 | 0.432 | 0.330 | 1.008 | 9.55 / 24.7 | 1.50 | 1.546 | 34.9 |
| ss_cold | 0.855 | -40 | bcs | 0.531 | 0.224 | 0.940 | 0.553 | 0.338 | 1.280 | 13.8 / 35.4 | 1.35 | 1.393 | 34.6 |
| ff_hot | 0.945 | 85 | wcs | 0.327 | 0.224 | 0.577 | 0.311 | 0.322 | 0.778 | 8.18 / 17.9 | 1.65 | 1.700 | 35.1 |

cap_cmim has a perimeter term of 0.04 fF/um at every corner and no edge bias. Its temperature
coefficients (0.02 % at -40 C) and its 55 mOhm series resistor are not in the hand model.

### Hand figures

VNW is held at 1.5 VDD - 50 mV (1.300, 1.2325 and 1.3675 V at tt, ss_cold and ff_hot).

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate, first model | pmos_gate, second model |
|---|---|---|---|---|---|
| Vfall, V (ends by) | tt | 0.559 (vtn) | 0.432 (vtp) | 0.032 (vtp) | 0.002 (ir) |
| Vfall, V (ends by) | ss_cold | 0.644 (vtn) | 0.553 (vtp) | 0.176 (vtp) | 0.002 (ir) |
| Vfall, V (ends by) | ff_hot | 0.469 (vtn) | 0.311 (vtp) | 0.003 (ir) | 0.002 (ir) |
| iout, uA | tt | 0.00 | 1.52 | 14.17 | 11.53 |
| iout, uA | ss_cold | 0.00 | 0.00 | 8.02 | 6.82 |
| iout, uA | ff_hot | 1.19 | 6.67 | 17.38 | 17.12 |
| Packet on 200 pF, mV | ff_hot | 0.30 | 1.67 | 4.34 | 4.28 |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 2 | 2 | 1 | |
| Open-circuit VNW with that N, mV | ff_hot | 1793 | 2174 | 1871 | |
| N that carries 6.6 uA | ss_cold | none to 32 | 8 | 1 | |
| Open-circuit VNW with that N, mV | ff_hot | none | 5863 | 1871 | |
| cap_cmim units per branch for 6.6 uA (N = 1) | ss_cold | none to 64 | none to 64 | 4 | 4 |
| iout / need (fault caught below 4/3) | ss_cold | 0 | 0 | 1.216 | 1.034 |
| iout with one branch capacitor halved, uA | ss_cold | | | 5.92 | 5.01 |
| Stress, \|FA - FB\| just after an edge, mV | tt / ss_cold / ff_hot | | | 1328 / 1115 / 1427 | 1245 / 1073 / 1419 |

The second model's V_low, V_stop and current are the bound's at all three corners, because the
refill nfet's Vtn(Vsb = V_low) exceeds \|Vtp\| and the transfers end by I R. The gate-driven
switch is the only kind that carries the need with one stage. It needs exactly the 4 units
of the cell: 3 units give 5.92 uA (first model) and 5.01 uA (second model). By hand the
capacitor fault is caught, because the ss_cold current stays below 4/3 x 6.6 = 8.8 uA by both
models. The stress taken with a step edge exceeds 945 mV at every corner, as on SKY130.

### Hand against simulation at ss_cold

| Figure | First model | Second model | Simulation, f575fb4 | First / sim | Second / sim |
|---|---|---|---|---|---|
| iout, uA | 8.025 | 6.821 | 7.567 | 1.061 | 0.901 |
| V_low, V | 0.855 | 0.639 | 0.680 | 1.257 | 0.940 |
| V_stop, V | 1.408 | 1.234 | 1.233 | 1.142 | 1.001 |
| Packet on 200 pF, mV | 2.006 | 1.705 | 1.900 | 1.056 | 0.898 |
| vout open loop at 5 uA, mV | 1513 | 1513 | 1320 (after 30 us) | | |
| Largest \|FA - FB\|, mV | 1115 | 1073 | 744 (held run), bench stress_mv 750.9 | | |

The first model is 6.1 % high and the second 9.9 % low, so both lie within 15 % at ss_cold.
The simulation ends each transfer at VNW + I R, as the second model does. Its refill level
lies 41 mV above the second model's, because the refill nfet still conducts below its
constant-current threshold through the 50 ns half period. The schematic current is
7.567 / 6.6 = 1.146 times the need, below 4/3, so the capacitor fault is also caught by this rule
in simulation. No tolerance gate compares the two on SG13G2 yet.

### Limits of the fit

- The gate capacitance is the model's intrinsic cgg, as on SKY130. PSP reports the overlap
  capacitances apart (cgsol and cgdol, about 2.1 fF each for the refill nfet and 6.8 fF each
  for the output pfet at ss_cold), and they are left out. Counting them would add about 40 fF to
  the top-plate parasitic and lower the ss_cold current to about 7.59 uA (first model) and
  6.35 uA (second model). The second model would then fall below 6.6 uA with 4 units.
- The Vsb sweep covers 0 to 1.8 V. Where the open-circuit search of the nmos_diode goes above
  Vsb = 1.8 V, its Vt is extrapolated.
- The edge is taken as a step, and the drivers are not in the model, as on SKY130.

### Against the architecture's statements

| Statement (architecture, Charge pump, SG13G2 column) | Hand analysis | Simulation, f575fb4 |
|---|---|---|
| Flying-node floor at ss_cold about VNW + IR | first model 1.408 V (VDD + \|Vtp\|), second model 1.234 V (VNW + I R) | 1.233 V |
| Current at ss_cold about 6.4 uA per pF per branch | 5.76 uA/pF (first model), 4.90 uA/pF (second), on 1.393 pF | 5.43 uA/pF |
| Packet at ff_hot about 2.3 mV per pF per branch | 2.56 mV/pF (first model), 2.52 mV/pF (second), on 1.700 pF | not run |
| Strength from ss_cold to ff_hot about 1.4 times | 2.17 times (first model), 2.51 times (second) | not run |
