# Pump sizing by hand (SKY130)

The hand analysis of rbb_pump that the architecture asks for (architecture, Charge pump), and its
comparison with the schematic simulation. Generated figures come from:

| Item | Run |
|---|---|
| Device table | `analysis/sky130_devices.tcl`, written by `tclsh analysis/fit_devices.tcl -j 2` from `benches/dcfit.sp` at tt, ss_cold and ff_hot (commit caf96c8 with the fit deck and scripts of this change, 2026-12-24, ngspice-45, one thread per run, `sky130.lib.spice`) |
| Hand table | `tclsh analysis/pump_sizing.tcl` on that table and `cells/rbb_pump.spice` (4 units of cap_mim_m3_1 16 x 16 um per branch), commit caf96c8 plus this change, 2026-12-24 |
| Simulation | `signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner C` for tt, ss_cold, ff_hot, commit caf96c8 (bench reads the pump's own current, 4 units), 2026-12-24 |

## Model

Vout = (N+1) VDD - N Vfall - N I / (f C), with B = 2 branches at f = 10 MHz each, the stage
capacitor C from the kit's area and perimeter capacitance at the corner's cap setting (tt
typical, ss_cold low, ff_hot high), and the flying node's top-plate parasitic Cpar (switch
junctions and gates from the fit). Per stage the node lifts by a VDD, a = C / (C + Cpar), and a
transfer moves (C + Cpar) times its fall; the refill switches are taken to refill to VDD.

| Kind | Vfall | Threshold used |
|---|---|---|
| nmos_diode | Vtn at Vsb = VNW, Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) (System Integrated Circuit Engineering: Leakage Current Reduction Circuits, section 1) | nfet_01v8 W 4 nf 2 |
| pmos_diode | \|Vtp\| at Vsb = 0 (switched well) | pfet_01v8 W 16 nf 8 |
| pmos_gate (baseline) | flying node stops at the higher of VNW + I R and VDD + \|Vtp\|; Vfall = that floor - VNW | pfet_01v8 W 16 nf 8, R at \|Vgs\| = VDD |

Thresholds are constant-current values (100 nA x W/L at \|Vds\| = 0.1 V), chosen in the fit
deck before any comparison. The fitted 2psiF is an effective value of the fit; at ss_cold the
pfet's best 2psiF is the grid's lower end (1 mV): its Vt(Vsb) flattens above 1.2 V faster than
the form can follow (fit rms 10 mV). The nmos_diode's Vt at VNW above 1.8 V is extrapolated.
The start-up need is 0.52 V x 200 pF / 100 us + 5 uA + 0.8 uA (the VNW divider at the VDD
divider's current) = 6.84 uA; the locked row pump_iout asks 6.9 uA, and the larger is used.

## Table (printed by `tclsh analysis/pump_sizing.tcl`)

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

Figures beside it: need_ua = 6.900, catch_ratio = 0.5367 (iout_ss_cold / need, pmos_gate),
catch_limit = 1.3333, fault_caught_by_hand = 1, iout with one branch capacitor halved at
ss_cold 2.618 uA, packet_mv_ff_hot = 7.919.

## Hand against simulation (pmos_gate, VNW held at 1.5 VDD - 50 mV)

| Figure | Corner | Hand | Simulation, caf96c8 (4 units) | Hand - sim |
|---|---|---|---|---|
| iout, uA | tt | 18.32 | 18.286 | +0.2 % |
| iout, uA | ss_cold | 3.70 | 11.645 | -68 % |
| iout, uA | ff_hot | 31.68 | 25.501 | +24 % |
| Packet on 200 pF, mV | ff_hot | 7.92 | 6.372 | +24 % |
| vout open loop at 5 uA, mV | tt / ss_cold / ff_hot | 2263 / none / 2401 | 2258 / 2047 / 2388 | |

The design's earlier figures (commit a75c622, 5 units per branch) were iout tt 17.55, ss_cold
9.15, ff_hot 26.40 uA and packet 6.61 mV at ff_hot, but that bench read the holding source, so
its iout is the pump's current less the 5 uA sink (about 22.6, 14.2 and 31.4 uA of pump
current). The hand model at 5 units gives 23.01, 4.79 and 39.54 uA and 9.88 mV.

The ss_cold case of `tests/test_hand_vs_sim.sh` (limit 15 %) fails: the hand figure is 68 %
below the simulation. The model was not changed toward the simulation. A look at the held
runs (the bench's held run at each corner, node voltages from 2.0 to 2.1 us; a copy of the
bench's run deck with added measures, not committed) shows where the model
parts from the circuit: the refill NMOS does not bring a flying node back to VDD. At ss_cold, node A
is refilled to 0.91 V (VDD 1.14 V), lifts to about 2.0 V and ends its transfer at 1.72 V, while
the other flying node, the output switch's gate, averages 0.90 V during the transfer. With its
gate 0.24 V below VDD the output switch stays on to about VNW + 60 mV, so the VDD + \|Vtp\|
floor (2.16 V with the fit's 1.02 V) does not bind in the circuit. At ff_hot the same run shows a
refill to 1.13 V (VDD 1.26 V), which takes about 0.13 V from each lift; the hand model's full
refill is why it reads 24 % high there. At tt the two errors cancel: the refill reaches 1.00 V
(VDD 1.20 V) and the transfer ends at VNW, 1.75 V, about 0.2 V below the model's floor. The hand analysis therefore
rests on an assumption the circuit does not meet (architecture, Charge pump: "the gate of an
output switch rests at the other branch's low level, which is VDD"); taking the fit's gm-max
\|Vtp\| (0.98 V) instead of the constant-current value changes the ss_cold figure only to 5.2 uA.

## Against the architecture's statements

| Statement (architecture, Charge pump) | Hand analysis |
|---|---|
| \|Vth\| of the PMOS from 0.45 V (ff, 85 C) to 0.92 V (ss, -40 C) | constant-current \|Vtp\| 0.495 V to 1.022 V (gm-max 0.657 V to 0.982 V) |
| The diode-connected PMOS needs N = 4 at ss_cold and gives about 4.5 V open circuit at ff | no N up to 32 carries 6.9 uA at ss_cold (each stage gains 0.10 V, and 6.9 uA costs 0.18 V a stage); N = 6 reaches 1.5 VDD - 50 mV at all, and gives 5.76 V open circuit at ff_hot |
| Flying-node floor at ss_cold about 2.05 V (VDD + \|Vtp\|) | 2.16 V by the model; the circuit ends its transfers at about 1.72 V (above) |
| About 2 pF per branch, little margin on either side | 1.83 to 2.39 pF (4 units); by hand ss_cold current 3.70 uA is below the 6.9 uA need and the ff_hot packet 7.92 mV is above the 7.5 mV row; by simulation both rows are met (11.6 uA, 6.37 mV) |
| The halved capacitor is caught only while iout_ss_cold / need < 4/3 | by hand 0.54, caught; by simulation 11.645 / 6.9 = 1.69, not caught (a listed miss for SKY130 under the architecture's rule) |

The Table 1 design of the paper "Reversed Body Bias Generator with Thin Barrier Oxide FDSOI for
Low Voltage Operation" (65 nm FDSOI, VDD 0.4 V, 1 MHz, three stages) is context only and is not
compared here.
