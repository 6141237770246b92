# Pump sizing by hand

The hand analysis sizes rbb_pump's stage count and capacitor on both kits (architecture, Charge
pump). It evaluates three rectifier kinds and, for the gate-driven baseline, three models of
increasing detail and one bound. The third model, the drive edge, is the figure that the analysis
stands on: at ss_cold with VNW held at 1.5 VDD - 50 mV it reads 10.1 % under the schematic on
SKY130 and 10.1 % over it on SG13G2. The first two models take each edge as a step and stay
listed as misses on SKY130, where they read about a third of the simulated current.

You run it as `tclsh analysis/pump_sizing.tcl sky130|sg13g2`. It reads three committed tables,
each with its generator:

| Table | Generator | What it holds |
|---|---|---|
| `analysis/KIT_devices.tcl` | `tclsh analysis/fit_devices.tcl KIT -j 2` (`benches/dcfit.sp`, `benches/dcfit_sg13g2.sp`) | threshold and body effect, swing, kp, DIBL, on-resistance, gate and junction capacitance of the pump's two switch types, MIM figures, at tt, ss_cold and ff_hot |
| `analysis/KIT_edges.tcl` | `bash analysis/measure_edges.sh KIT` | the 10 % to 90 % times of both bottom plates, rising and falling, in the schematic pump bench's held run |
| the cells and rows | none | `cells/KIT/rbb_pump.spice` (stage capacitor, refill switches), `cells/KIT/rbb_rectifier.spice` (output and well switches), rows pump_iout and pump_stress of `signoff/rbbgen_KIT.toml` |

## Runs

| Item | Run |
|---|---|
| Device tables | `tclsh analysis/fit_devices.tcl sky130 -j 2` and `... sg13g2 -j 2`, commit e2ae155, 2026-12-25, ngspice-45, one thread per run |
| Edge tables | `bash analysis/measure_edges.sh sky130` and `... sg13g2`, commit e2ae155, 2026-12-25, ngspice-45 |
| Hand figures | `tclsh analysis/pump_sizing.tcl sky130` and `... sg13g2`, commit 235c8d4, 2026-12-25 |
| Edge speed | `bash studies/edge_speed.sh`, commit 235c8d4 plus the script, 2026-12-25 |
| Simulation | `signoff sim signoff/rbbgen_KIT.toml pump --schematic --corner C --samples 0 --out DIR` for each kit and each C of tt, ss_cold and ff_hot, commit 40537d6 (the cells and the bench are unchanged since), 2026-12-25, ngspice-45; every row of the bench met |
| Simulated node levels | a copy of each run's deck with the held run alone (`.param rhold=1`, `tran 0.05n 3u 2.8u`): V_low is a flying node 0.1 ns before the edge that lifts it, V_stop 0.1 ns before the edge that drops it, the largest \|FA - FB\| is taken from 2.8 us to 3 us. `tests/test_hand_vs_sim.sh` makes the ss_cold copy of each kit every time it runs, at a 20 ps step |

## Models

The output equation is Vout = (N+1) VDD - N Vfall - N I / (f C), with B = 2 branches at
f = 10 MHz each. The stage capacitor C comes from the kit's area and perimeter capacitance at the
corner's cap setting, and the flying node's top-plate parasitic Cpar from the fit's junction and
gate capacitance, scaled by the widths that the script reads from the cells. Per stage the node
lifts by a VDD, a = C / (C + Cpar), and a transfer moves (C + Cpar) times its fall.

| Kind or model | Where the transfer ends | Edge |
|---|---|---|
| nmos_diode | Vtn at Vsb = VNW, Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) (System Integrated Circuit Engineering: Leakage Current Reduction Circuits, section 1) | step |
| pmos_diode | \|Vtp\| at Vsb = 0 (switched well) | step |
| pmos_gate, first model (the architecture's premise) | the refill brings each node back to VDD, the output switch's gate rests there, so the node stops at max(VNW + I R, VDD + \|Vtp\|) | step |
| pmos_gate, second model (refill level), N = 1 | fixed point of V_low = min(VDD, V_stop - Vtn(V_low)) and V_stop = max(VNW + I R, V_low + \|Vtp\|) | step |
| bound beside the second model | as the second, with the output switch's gate still at its post-edge low, V_stop - a VDD | step |
| pmos_gate, third model (drive edge), N = 1 | where the four switches stop moving charge within the half period | both plates ramped over their measured edges |

The step models carry constant-current thresholds (100 nA x W/L at \|Vds\| = 0.1 V) and nothing
below them. Whatever they predict, the charge per transfer is fixed by the levels that a node
reaches, iout = B f (C + Cpar)(a VDD + V_low - V_stop), so the current is set by the gap
V_stop - V_low at the end of a half period. At SKY130 ss_cold that gap is 0.861 V in simulation,
against \|Vtp\| = 1.022 V in the first two models. It is the difference of two near figures, and
37.9 uA/V times an error in the gap is an error in the current.

### The drive-edge model

Both flying nodes FA and FB are integrated over whole periods:

    (C + Cpar) dFA/dt = C dBA/dt - I_out(FA, FB) + I_fill(FA, FB)
    (C + Cpar) dFB/dt = C dBB/dt - I_out(FB, FA) + I_fill(FB, FA)

In the first half period BA rises from 0 to VDD as a straight ramp over rise_a / 0.8 while BB falls
over fall_b / 0.8, and in the second half the other way round, with rise_b and fall_a. These are
the measured 10 % to 90 % edge times of the bench. I_out is the output pfet from a flying node to
VNW, gated by the other node, its well at the higher side (Vsb = 0). I_fill is the refill nfet
from VDD to the node, gated by the other node, with its body at VSS (Vsb = the lower side). Each
switch follows EKV's interpolation between weak and strong inversion,

    I = Is (F(x) - F(x - n Vds)),   F(u) = ln^2(1 + exp(u / (2 n Ut))),   Is = 2 n kp (W/L) Ut^2
    x = Vgs - Vt(Vsb) + dibl (|Vds| - 0.1 V) + x0

with n from the fitted swing (n Ut ln 10 = S), kp from the fitted triode current, dibl the fitted
threshold drop per volt of \|Vds\| between 0.1 and 0.4 V, and x0 chosen so that the law passes the
fit's own threshold point, 100 nA x W/L at Vgs = Vt and \|Vds\| = 0.1 V. No figure in it is set
from the pump simulation except the measured edge times. The integration steps 0.05 ns from the
premise's levels and repeats whole periods until a period's start moves by no more than 10 uV
(at most 300 periods; it settles in 2 to 10). Its current is the charge that both output switches
deliver per period times f, and its stress is the largest \|FA - FB\| it meets in the last period.
Halving XCA, as the fault does, is a run with the two branches unequal.

Two device terms came into the fit with this model, because the switches run far from the fit's
single bias point. The output switch's \|Vds\| reaches 0.3 V while it transfers, three times the
0.1 V of the threshold definition, so the fit measures DIBL. The gate capacitance is now the gate's
total small-signal capacitance at 1 MHz in the on state. It was the model's intrinsic cgg, which
left out the overlap capacitance: 2.0 fF of the refill nfet and 2.6 fF of the output pfet on
SKY130 at ss_cold, and 4.2 fF and 13.6 fF on SG13G2, where PSP reports overlap apart. With both
terms the top-plate parasitic is 71.3 fF (SKY130) and 95.9 fF (SG13G2) at ss_cold, against
62.8 fF and 34.6 fF before. The SG13G2 figure also counts the refill nfet at its cell width
(w=16u, four times the fit's device), which the earlier edition did not. A prototype of the same
equations (Python, not committed, 10 ps step) gave at ss_cold -23.4 % on SKY130 and +13.5 % on SG13G2
with neither term, and -8.5 % and +16.1 % with DIBL alone.

| Device figure | Corner | SKY130 nfet | SKY130 pfet | SG13G2 nmos | SG13G2 pmos |
|---|---|---|---|---|---|
| DIBL, V/V | tt | 0.094 | 0.132 | 0.095 | 0.064 |
| DIBL, V/V | ss_cold | 0.079 | 0.105 | 0.072 | 0.062 |
| DIBL, V/V | ff_hot | 0.127 | 0.174 | 0.105 | 0.069 |
| Swing, mV/decade | ss_cold | 97.1 | 117.6 | 69.5 | 78.2 |
| Total gate capacitance, fF (fit device) | ss_cold | 6.28 | 21.73 | 6.77 | 22.77 |

## Hand against simulation

The gate-driven pump at VNW = 1.5 VDD - 50 mV. Percentages are hand against simulation.

| Kit | Corner | Figure | First model | Second model | Bound | Drive edge | Simulation | Drive edge - sim |
|---|---|---|---|---|---|---|---|---|
| SKY130 | tt | iout, uA | 17.74 | 16.08 | 16.08 | 20.46 | 17.888 | +14.4 % |
| SKY130 | ss_cold | iout, uA | 2.88 | 2.88 | 8.00 | 8.20 | 9.126 | -10.1 % |
| SKY130 | ff_hot | iout, uA | 31.26 | 25.40 | 25.40 | 25.67 | 24.775 | +3.6 % |
| SKY130 | tt | V_low / V_stop, V | 1.200 / 1.951 | 0.968 / 1.757 | 0.968 / 1.757 | 1.085 / 1.772 | 1.016 / 1.766 | |
| SKY130 | ss_cold | V_low / V_stop, V | 1.140 / 2.162 | 1.140 / 2.162 | 0.785 / 1.673 | 1.115 / 1.997 | 1.068 / 1.929 | +4.4 % / +3.5 % |
| SKY130 | ff_hot | V_low / V_stop, V | 1.260 / 1.849 | 1.139 / 1.847 | 1.139 / 1.847 | 1.161 / 1.840 | 1.129 / 1.840 | |
| SKY130 | ff_hot | packet on 200 pF, mV | 7.81 | 6.35 | 6.35 | 6.42 | 6.194 | +3.6 % |
| SKY130 | tt / ss_cold / ff_hot | largest \|FA - FB\|, mV | 1572 / 1173 / 1865 | 1534 / 1173 / 1746 | 1534 / 1307 / 1746 | 1093 / 1148 / 1137 | 1034 / 1004 / 1039 (held run); bench stress_mv 1119.6 / 1076.6 / 1165.6 | |
| SG13G2 | tt | iout, uA | 13.63 | 10.89 | 10.89 | 14.01 | 13.229 | +5.9 % |
| SG13G2 | ss_cold | iout, uA | 7.35 | 6.09 | 6.09 | 9.46 | 8.595 | +10.1 % |
| SG13G2 | ff_hot | iout, uA | 16.83 | 16.56 | 16.56 | 16.61 | 16.608 | 0.0 % |
| SG13G2 | tt | V_low / V_stop, V | 0.900 / 1.332 | 0.787 / 1.302 | 0.787 / 1.302 | 0.881 / 1.300 | 0.863 / 1.300 | |
| SG13G2 | ss_cold | V_low / V_stop, V | 0.855 / 1.408 | 0.639 / 1.234 | 0.639 / 1.234 | 0.753 / 1.235 | 0.738 / 1.244 | +2.1 % / -0.7 % |
| SG13G2 | ff_hot | V_low / V_stop, V | 0.945 / 1.370 | 0.937 / 1.370 | 0.937 / 1.370 | 0.945 / 1.368 | 0.945 / 1.367 | |
| SG13G2 | ff_hot | packet on 200 pF, mV | 4.21 | 4.14 | 4.14 | 4.15 | 4.152 | 0.0 % |
| SG13G2 | tt / ss_cold / ff_hot | largest \|FA - FB\|, mV | 1261 / 1047 / 1360 | 1178 / 1005 / 1353 | 1178 / 1005 / 1353 | 746 / 782 / 721 | 665 / 683 / 650 (held run); bench stress_mv 744.0 / 722.3 / 768.6 | |

The drive-edge model is within 15 % at every corner of both kits, and within 4.4 % on the ss_cold
levels. It is highest against simulation at SKY130 tt (+14.4 %). The step models put the stress
0.17 to 0.83 V above the simulated gap, and above the build rule on SKY130 at tt and ff_hot and
on SG13G2 at every corner. The edge model puts it 59 to 144 mV above the held run's gap and within
71 mV of the bench's stress_mv, which also covers the open-loop start. `tests/test_hand_vs_sim.sh` holds the
15 % limit at ss_cold on both kits for the current, V_low and V_stop of the drive-edge model, and
checks that the committed edge table is still the bench's (3 %).

What the model leaves out: the drivers, whose resistance holds the lifting plate 0.28 V under
VDD 2 ns into the SKY130 ss_cold half period and still 0.05 V under it at 20 ns, while the
transfer current flows (the ramp reaches VDD at its end time instead); the well's lag behind the source, which forward-biases the
output switch by up to 145 mV at SKY130 ss_cold (bench fwd_held_mv) and raises its current; and
wiring. The first of these slows the transfer and the second speeds it, and the model's current
lies below the simulation at SKY130 ss_cold and above it at SKY130 tt and SG13G2 ss_cold.

## The drive edge

With the edges scaled (`bash studies/edge_speed.sh`), the model shows what the slow drivers buy.
Stress is the largest \|FA - FB\| against the row pump_stress (1260 mV SKY130, 945 mV SG13G2).

| Kit | Edges | iout ss_cold, uA | iout tt, uA | iout ff_hot, uA | Stress ss_cold / tt / ff_hot, mV |
|---|---|---|---|---|---|
| SKY130 | all 1 ns | 8.78 | 17.98 | 25.59 | 1315 / 1487 / 1569 |
| SKY130 | measured x 0.1 | 8.78 | 18.58 | 25.85 | 1295 / 1465 / 1521 |
| SKY130 | measured x 0.5 | 8.53 | 20.04 | 25.92 | 1204 / 1204 / 1186 |
| SKY130 | measured | 8.21 | 20.46 | 25.67 | 1148 / 1093 / 1137 |
| SKY130 | measured x 2 | 7.36 | 20.02 | 24.75 | 1089 / 1036 / 1108 |
| SG13G2 | all 1 ns | 9.80 | 14.10 | 16.77 | 919 / 908 / 894 |
| SG13G2 | measured x 0.1 | 9.99 | 14.29 | 16.83 | 1049 / 1058 / 1132 |
| SG13G2 | measured x 0.5 | 9.71 | 14.15 | 16.73 | 855 / 833 / 827 |
| SG13G2 | measured | 9.46 | 14.01 | 16.61 | 782 / 746 / 721 |
| SG13G2 | measured x 2 | 9.16 | 13.81 | 16.37 | 721 / 677 / 640 |

On SKY130, edges of a few ns break the build rule by up to 0.31 V, and the measured 7 to 10 ns
edges keep it with 112 mV to spare, at 7 % of the ss_cold current. Doubling them again would cost
another 10 % at ss_cold. This agrees with the driver study of the earlier edition, where the fast
drivers of 5e38312 gave a bench stress_mv of 1211, 1150 and 1284 mV and the slow ones 1156, 1021
and 1193 mV. On SG13G2 the measured 3 ns edges keep 163 mV under the row.

## The halved capacitor (DR-8)

The fault halves XCA, one of the two branch capacitors. The plan's rule says that it removes a
quarter of the strength, so the start-up row catches it only while iout at ss_cold is below 4/3
of the need (6.9 uA SKY130, 6.6 uA SG13G2). The drive-edge model also runs the fault itself.

| Kit | Figure | First model | Second model | Bound | Drive edge | Schematic | Extracted (doc/pump.md) |
|---|---|---|---|---|---|---|---|
| SKY130 | iout / need | 0.418 | 0.418 | 1.159 | 1.189 | 1.323 | 1.197 |
| SKY130 | caught by the 4/3 rule | yes | yes | yes | yes | yes | yes |
| SKY130 | iout with XCA halved, uA | 1.80 | 1.80 | 5.69 | 5.66 | | 5.88 (fault run) |
| SG13G2 | iout / need | 1.113 | 0.923 | 0.923 | 1.434 | 1.302 | 1.218 |
| SG13G2 | caught by the 4/3 rule | yes | yes | yes | no | yes | yes |
| SG13G2 | iout with XCA halved, uA | 5.25 | 4.29 | 4.29 | 6.54 | | 5.38 (fault run) |

The first three models average two twin pumps for the halved case; the drive-edge model runs the
two branches as they are. On SKY130 every figure says caught, and the [[fault]] entry stands. On
SG13G2 the drive-edge model's current, 10 % above the schematic, puts the ratio at 1.434, past
4/3, so by the rule the fault would escape. Its own run of the fault gives 6.54 uA, below the
6.6 uA need, because halving XCA removes 31 % of its current, not 25 %. The schematic (1.302) and
the extracted pump (1.218) are below 4/3, and the fault run in `signoff run` catches it at
5.38 uA. The [[fault]] entry pump_cap_halved_sg13g2 therefore stays, and the disagreement of the
rule with the schematic is the listed miss hand_catch_agrees_ss_cold_sg13g2. By the drive-edge
model, 3 units of cap_cmim per branch would carry the SG13G2 need (units_needed_ss_cold = 3) and
4 are needed on SKY130. The cell keeps 4 units on SG13G2, because the extracted current is 1.22
times the need and the model reads 10 % high there.

## Tables printed by the script

SKY130, `tclsh analysis/pump_sizing.tcl sky130` at 235c8d4:

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |
|---|---|---|---|---|
| C per branch, pF (4 units 16 x 16 um) | tt / ss_cold / ff_hot | 2.090 / 1.833 / 2.386 | | |
| Top-plate parasitic, fF | tt / ss_cold / ff_hot | 68.9 / 71.3 / 63.8 | | |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | tt | 0.850 (vtn) | 0.751 (vtp) | 0.201 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ss_cold | 0.959 (vtn) | 1.022 (vtp) | 0.502 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ff_hot | 0.762 (vtn) | 0.495 (vtp) | 0.009 (ir) |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | tt / ss_cold / ff_hot | 1420 / 1183 / 1638 | 1495 / none / 1890 | 2244 / none / 2384 |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt / ss_cold / ff_hot | 0 / 0 / 0 | 0 / 0 / 7.43 | 17.74 / 2.88 / 31.26 |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 4 | 7 | 1 |
| Open-circuit VNW with that N, mV | ff_hot | 2868 | 6382 | 2487 |
| N needed for the 6.9 uA need | ss_cold | none to 32 | none to 32 | none to 32 (first model) |

SG13G2, `tclsh analysis/pump_sizing.tcl sg13g2` at 235c8d4:

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |
|---|---|---|---|---|
| C per branch, pF (4 units 16 x 16 um) | tt / ss_cold / ff_hot | 1.546 / 1.393 / 1.700 | | |
| Top-plate parasitic, fF | tt / ss_cold / ff_hot | 97.8 / 95.9 / 99.8 | | |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | tt | 0.559 (vtn) | 0.432 (vtp) | 0.032 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ss_cold | 0.644 (vtn) | 0.553 (vtp) | 0.176 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ff_hot | 0.469 (vtn) | 0.311 (vtp) | 0.002 (ir) |
| vout open loop at 5 uA, mV | tt / ss_cold / ff_hot | 1055 / 872 / 1240 | 1162 / 934 / 1387 | 1593 / 1486 / 1698 |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt / ss_cold / ff_hot | 0 / 0 / 0.03 | 0.47 / 0 / 5.72 | 13.63 / 7.35 / 16.83 |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 3 | 2 | 1 |
| Open-circuit VNW with that N, mV | ff_hot | 2061 | 2108 | 1838 |
| N needed for the 6.6 uA need | ss_cold | none to 32 | 16 | 1 |

On both kits only the gate-driven switch carries the need with one stage. The diode-connected
PMOS needs N = 7 (SKY130) or 2 (SG13G2) only to reach the held point and gives 6.38 V and 2.11 V
open circuit at ff_hot. The nmos_diode figures above Vsb = 1.8 V are extrapolated.

## Against the architecture's statements

| Statement (architecture, Charge pump) | Hand analysis |
|---|---|
| \|Vth\| of the PMOS from 0.45 V (ff, 85 C) to 0.92 V (ss, -40 C) | constant-current \|Vtp\| 0.495 V to 1.022 V |
| The diode-connected PMOS needs N = 4 at ss_cold and gives about 4.5 V open circuit at ff | no N up to 32 carries 6.9 uA at ss_cold; N = 7 reaches the held point and gives 6.38 V at ff_hot |
| The gate of an output switch rests at the other branch's low level, which is VDD | the refill stops below VDD at every corner: 1.085, 1.115 and 1.161 V by the drive-edge model, 1.016, 1.068 and 1.129 V simulated (SKY130 tt, ss_cold, ff_hot) |
| Flying-node floor at ss_cold about 2.05 V (VDD + \|Vtp\|) | the transfer ends at 1.997 V by the drive-edge model, 1.929 V simulated; 2.162 V by the first two models |
| Every gate and every drain-source sees at most VDD | holds within the build rule only because the edges are slow: 1093 to 1148 mV by the drive-edge model with the measured edges, 1315 to 1569 mV with 1 ns edges, against 1260 mV |
| A model that takes the edge as a step reads a third of the simulated current at ss_cold | the step models read 2.88 uA against 9.13 uA (SKY130); the drive-edge model reads 8.20 uA |
| About 2 pF per branch, little margin on either side (SKY130) | 1.83 to 2.39 pF (4 units); the drive-edge model needs 4 units for 6.9 uA at ss_cold and gives a 6.42 mV packet at ff_hot against the 7.5 mV row |
| SG13G2: strength from ss_cold to ff_hot about 1.4 times | 1.76 times by the drive-edge model (9.46 to 16.61 uA), 1.93 times in simulation (8.60 to 16.61 uA) |

## Context: the paper's Table 1

The paper "Reversed Body Bias Generator with Thin Barrier Oxide FDSOI for Low Voltage Operation"
(section 4, Table 1) boosts a simulated SRAM N-well with three-stage Dickson pumps in 65 nm FDSOI
at VDD 0.4 V and 1 MHz. Its saturated outputs are 1.0 V (NMOS), 1.14 V (PMOS, body at VDD) and
1.2 V (PMOS, clocked body), 0.63 to 0.75 of the ideal (N+1) VDD = 1.6 V, with rise times of 12.0,
1.83 and 0.88 ms. This pump is a single stage at 10 MHz: its simulated open-loop output at 5 uA
is 2.10 V at SKY130 ss_cold and 1.48 V at SG13G2 ss_cold, 0.92 and 0.87 of 2 VDD. The figures
differ in process, supply, stage count, frequency and load, so they are context, not a mark.

## Earlier editions

The analysis of the first two models against the SKY130 pump of c6a0e50, with the refill level,
the stress taken with a step edge, the measured edge times and the copies with one change each,
is in this document as of commit 431ebc8. Its device table used the intrinsic gate capacitance
and had no DIBL, so its hand figures differ from the ones above (first model 3.06 uA at ss_cold
there, 2.88 uA here).
