# Pump sizing by hand

The hand analysis sizes rbb_pump's stage count and capacitor on both kits (architecture, Charge
pump). It evaluates three rectifier kinds and, for the gate-driven baseline, three models of
increasing detail and one bound. The third model, the drive edge, is the figure that the analysis
stands on: at ss_cold with VNW held at 1.5 VDD - 50 mV it reads 7.1 % under the schematic on
SKY130 and 9.6 % over it on SG13G2. The first two models take each edge as a step and stay
listed as misses on SKY130, where the first reads 88 % over the simulated current and the second
24 % under it.

On SKY130 the rectifier's output switch XMO and its well switches are sky130_fd_pr__pfet_01v8_lvt
at L = 0.35 um (XMO W = 16 nf = 8). The fit takes XMO and the refill switch XMNA from the cells, so
every figure below is of the devices that the cells draw.

You run it as `tclsh analysis/pump_sizing.tcl sky130|sg13g2`. It reads three committed tables,
each with its generator:

| Table | Generator | What it holds |
|---|---|---|
| `analysis/KIT_devices.tcl` | `make analysis/KIT_devices.tcl` (`tclsh analysis/fit_devices.tcl KIT -j 2` on `benches/dcfit.sp` or `benches/dcfit_sg13g2.sp`) | threshold and body effect, swing, kp, DIBL, on-resistance, gate and junction capacitance of the pump's two switch types, their model names, MIM figures, at tt, ss_cold and ff_hot |
| `analysis/KIT_edges.tcl` | `make analysis/KIT_edges.tcl` (`bash analysis/measure_edges.sh KIT`) | the 10 % to 90 % times of both bottom plates, rising and falling, and the first half of each (10 % to 50 % rising, 90 % to 50 % falling), in the schematic pump bench's held run |
| the cells and rows | none | `cells/KIT/rbb_pump.spice` (stage capacitor, refill switches), `cells/KIT/rbb_rectifier.spice` (output and well switches), rows pump_iout and pump_stress of `signoff/rbbgen_KIT.toml` |

The fit writes the model, L, W and nf of the cells' instances into its copy of the deck. On SKY130
these are XMNA of rbb_pump and XMO of rbb_rectifier. On SG13G2 it is XMO, and the fit's nmos stays
a w = 4u, ng = 2 slice of XMNA (w = 16u, ng = 8, the same 2 um fingers), which the analysis scales
by width. The device tables depend on these cells in the Makefile, and the analysis stops when a
cell's switch is not the fit's model, width or length, or when a well switch is not XMO's model
and length.

## Runs

| Item | Run |
|---|---|
| Device tables | `make analysis/sky130_devices.tcl analysis/sg13g2_devices.tcl`, commit 2325dd4, 2026-12-25, ngspice-45, one thread per run |
| Edge tables | `make analysis/sky130_edges.tcl analysis/sg13g2_edges.tcl`, commit 2325dd4, 2026-12-25, ngspice-45 |
| Hand figures | `tclsh analysis/pump_sizing.tcl sky130` and `... sg13g2`, commit 9864202, 2026-12-25 |
| Edge speed | `bash studies/edge_speed.sh`, commit 9864202, 2026-12-25 |
| Simulation | the runs that made the edge tables: `signoff sim signoff/rbbgen_KIT.toml pump --schematic --corner C --samples 0 POINT` for each kit and each C of tt, ss_cold and ff_hot, commit 2325dd4 (SKY130 cells of a871471), 2026-12-25, ngspice-45. Every row of the bench is met except pump_fwd at SKY130 ss_cold (307 mV against 300 mV). The SG13G2 figures equal those of the earlier run at 40537d6 |
| Simulated node levels | a copy of each run's deck with the held run alone (`.param rhold=1`, `tran 0.02n 3u 2.8u`), made by `analysis/measure_edges.sh`: V_low is a flying node 0.1 ns before the edge that lifts it, V_stop 0.1 ns before the edge that drops it. The largest \|FA - FB\| from 2.8 us to 3 us comes from the same copies with one `meas` added (SKY130, commit 2325dd4) or from the earlier edition (SG13G2). `tests/test_hand_vs_sim.sh` makes the ss_cold copy of each kit every time it runs |

## Running the analysis

| Command | What it does |
|---|---|
| `tclsh analysis/fit_devices.tcl KIT [-j 1\|2]` | runs the kit's fit deck (benches/dcfit.sp or dcfit_sg13g2.sp) at tt, ss_cold and ff_hot, one ngspice thread a run, with the refill and output switches taken from the cells (model, L, W, fingers), and writes analysis/KIT_devices.tcl only when all three corners are complete |
| `bash analysis/measure_edges.sh KIT` | measures the bottom plates' 10, 50 and 90 % points and the flying nodes' levels on the schematic at the three corners, and writes analysis/KIT_edges.tcl |
| `tclsh analysis/pump_sizing.tcl KIT [DEVICES.tcl [EDGES.tcl]]` | prints the hand figures as `name = number` lines and the tables below |
| `set ::pump_sizing_lib 1; source analysis/pump_sizing.tcl` | loads the procedures only, as tests/test_pump_sizing.tcl does |

The analysis reads the device figures from analysis/KIT_devices.tcl, the stage capacitor and the
refill switches from cells/KIT/rbb_pump.spice, the rectifier's switch widths from
cells/KIT/rbb_rectifier.spice, and the start-up need and the stress limit from the rows pump_iout
and pump_stress of signoff/rbbgen_KIT.toml, so it never reads the kit directly. Each corner's
process, temperature, supply and passives come from the kit's locked limits file. A missing tool,
file, figure or number stops each script with a message and a non-zero exit.

## Models

The output equation is Vout = (N+1) VDD - N Vfall - N I / (f C), with B = 2 branches at
f = 10 MHz each. The stage capacitor C comes from the kit's area and perimeter capacitance at the
corner's cap setting. The flying node's top-plate parasitic Cpar comes from the fit's junction
capacitance and the mean gate capacitance over a switching, scaled by the widths that the script
reads from the cells. Per stage the node lifts by a VDD, a = C / (C + Cpar), and a transfer moves
(C + Cpar) times its fall.

| Kind or model | Where the transfer ends | Edge |
|---|---|---|
| nmos_diode | Vtn at Vsb = VNW, Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) (System Integrated Circuit Engineering: Leakage Current Reduction Circuits, section 1) | step |
| pmos_diode | \|Vtp\| at Vsb = 0 (switched well) | step |
| pmos_gate, first model (the architecture's premise) | the refill brings each node back to VDD, the output switch's gate rests there, so the node stops at max(VNW + I R, VDD + \|Vtp\|) | step |
| pmos_gate, second model (refill level), N = 1 | fixed point of V_low = min(VDD, V_stop - Vtn(V_low)) and V_stop = max(VNW + I R, V_low + \|Vtp\|) | step |
| bound beside the second model | as the second, with the output switch's gate still at its post-edge low, V_stop - a VDD | step |
| pmos_gate, third model (drive edge), N = 1 | where the four switches stop moving charge within the half period | both plates ramped over their measured edges, in two pieces |

The step models carry constant-current thresholds (100 nA x W/L at \|Vds\| = 0.1 V) and nothing
below them. Whatever they predict, the charge per transfer is fixed by the levels that a node
reaches, iout = B f (C + Cpar)(a VDD + V_low - V_stop), so the current is set by the gap
V_stop - V_low at the end of a half period. At SKY130 ss_cold that gap is 0.823 V in simulation,
and 38.4 uA/V times an error in the gap is an error in the current. With the lvt switch
(\|Vtp\| = 0.585 V at ss_cold) the first model's premise, a refill to VDD, is what fails: the
simulated refill stops at 0.839 V, 0.30 V under VDD.

### The drive-edge model

Both flying nodes FA and FB are integrated over whole periods:

    (C + Cpar) dFA/dt = C dBA/dt - I_out(FA, FB) + I_fill(FA, FB)
    (C + Cpar) dFB/dt = C dBB/dt - I_out(FB, FA) + I_fill(FB, FA)

In the first half period BA rises from 0 to VDD while BB falls, and in the second half the other
way round. Each plate moves in two straight pieces, the lines through the measured 10 % and 50 %
points and through the 50 % and 90 % points: the first half of VDD takes 1.25 times the edge's
first half, the second half of VDD 1.25 times the rest of its 10 % to 90 % time. An edge whose
first half is half its 10 % to 90 % time is the straight ramp. I_out is the output pfet from a
flying node to VNW, gated by the other node, its well at the higher side (Vsb = 0). I_fill is the
refill nfet from VDD to the node, gated by the other node, with its body at VSS (Vsb = the lower
side). Each switch follows EKV's interpolation between weak and strong inversion,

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

### What the lvt output switch changed in the model

With the lvt switch the edition of commit 1b0f096 read 7.49 uA at SKY130 ss_cold against the
schematic's 10.29 uA (-27.2 %). Two of its terms were wrong for this device, and both were changed
for every kit:

- The gates on a flying node (the other branch's output and refill switches, the own well
  switch) counted with their on-state capacitance. Each of them is switched on and off by the
  node's swing, and at L = 0.35 um most of the on-state 50.6 fF of XMO's gate is channel charge
  that is present only past threshold. They now count with the mean total gate capacitance over
  \|Vgs\| = 0 to VDD at Vds = 0 (`*_cgmean_ff`, 24 steps of the same 1 MHz small-signal
  measure), 27.8 fF for XMO at ss_cold. Cpar at SKY130 ss_cold falls from 143.5 fF to 84.9 fF.
- Each plate ramped straight over its 10 % to 90 % time. A lifting plate runs from 10 % to 50 %
  in 0.29 ns and then crawls for 13.6 ns while the transfer current loads its driver (SKY130
  ss_cold). On the straight ramp the lifting node stays below VNW for several ns while the
  other node has already fallen, so its output switch, whose \|Vtp\| is now 0.585 V, conducted
  backwards from VNW. In the edition of 1b0f096 this reverse charge was 0.90 pC per branch and
  period against 1.27 pC forward. In the simulation it is 0.05 pC against 0.56 pC (a copy of the
  ss_cold run with a 0 V source in series with XRA's XMO).

Both changes were made after the SKY130 miss was seen, and neither has a free figure: the mean
capacitance is a property of the device at VDD, and the 50 % point is measured like the other
two. The table gives each alone, iout in uA and hand against simulation.

| Kit | Model | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SKY130 | straight edges, on-state gate capacitance (edition of 1b0f096) | 13.75 (-16.2 %) | 7.49 (-27.2 %) | 19.90 (-7.1 %) |
| SKY130 | straight edges, mean gate capacitance | 14.39 (-12.3 %) | 8.67 (-15.8 %) | 20.19 (-5.7 %) |
| SKY130 | two-piece edges, on-state gate capacitance | 16.08 (-2.0 %) | 8.51 (-17.3 %) | 22.71 (+6.0 %) |
| SKY130 | two-piece edges, mean gate capacitance (this edition) | 16.64 (+1.4 %) | 9.56 (-7.1 %) | 22.96 (+7.2 %) |
| SG13G2 | straight edges, on-state gate capacitance | 14.01 (+5.9 %) | 9.46 (+10.1 %) | 16.61 (0.0 %) |
| SG13G2 | two-piece edges, mean gate capacitance (this edition) | 13.96 (+5.6 %) | 9.42 (+9.6 %) | 16.96 (+2.1 %) |

As a check on a device that the changes were not made for, the same model was run on the SKY130
rectifier of f7d990b (pfet_01v8, L = 0.15 um), with its fit and edges made from a copy of commit
2325dd4 with that cell (2026-12-25, not committed). It reads 19.09, 8.60 and 25.89 uA at tt,
ss_cold and ff_hot against the simulated 17.89, 9.13 and 24.78 uA of that cell (+6.7 %, -5.8 %,
+4.5 %), where the edition of 1b0f096 read +14.4 %, -10.1 % and +3.6 %.

The fit also carries DIBL, because the output switch's \|Vds\| reaches 0.3 V while it transfers,
three times the 0.1 V of the threshold definition. The lvt pfet's swing, measured between 100 nA x
W/L and a tenth of it, is 127 mV/decade at ss_cold. That decade is in moderate inversion, and the
swing steepens to 102 and 85 mV/decade over the next two decades, so the law's n (2.75) overstates
conduction far below threshold. The levels that the swing sets agree with the simulation within
2.1 % at ss_cold, so the swing is used as measured. At ff_hot the lvt pfet still draws more than a tenth of
100 nA x W/L at Vgs = 0, and the fit sweeps its gate on to +0.3 V to find the decade.

| Device figure | Corner | SKY130 nfet | SKY130 pfet (lvt, L 0.35) | SG13G2 nmos | SG13G2 pmos |
|---|---|---|---|---|---|
| Constant-current \|Vt\| at Vsb = 0, V | tt / ss_cold / ff_hot | 0.661 / 0.769 / 0.574 | 0.335 / 0.585 / 0.103 | 0.430 / 0.531 / 0.327 | 0.432 / 0.553 / 0.311 |
| DIBL, V/V | tt / ss_cold / ff_hot | 0.094 / 0.079 / 0.127 | 0.169 / 0.156 / 0.182 | 0.095 / 0.072 / 0.105 | 0.064 / 0.062 / 0.069 |
| Swing, mV/decade | ss_cold | 97.1 | 127.1 | 69.5 | 78.2 |
| On-resistance at \|Vgs\| = VDD, kOhm per square | ss_cold | 11.6 | 26.9 | 13.8 | 35.4 |
| Gate capacitance in the on state, fF (fit device) | ss_cold | 6.28 | 50.61 | 6.77 | 22.77 |
| Mean gate capacitance, \|Vgs\| = 0 to VDD, fF (fit device) | ss_cold | 4.57 | 27.84 | 5.20 | 17.46 |

## Hand against simulation

The gate-driven pump at VNW = 1.5 VDD - 50 mV. Percentages are hand against simulation.

| Kit | Corner | Figure | First model | Second model | Bound | Drive edge | Simulation | Drive edge - sim |
|---|---|---|---|---|---|---|---|---|
| SKY130 | tt | iout, uA | 25.62 | 15.65 | 15.65 | 16.64 | 16.410 | +1.4 % |
| SKY130 | ss_cold | iout, uA | 19.36 | 7.78 | 7.78 | 9.56 | 10.294 | -7.1 % |
| SKY130 | ff_hot | iout, uA | 30.66 | 24.81 | 24.81 | 22.96 | 21.413 | +7.2 % |
| SKY130 | tt | V_low / V_stop, V | 1.200 / 1.761 | 0.968 / 1.757 | 0.968 / 1.757 | 0.992 / 1.750 | 0.986 / 1.750 | |
| SKY130 | ss_cold | V_low / V_stop, V | 1.140 / 1.725 | 0.778 / 1.665 | 0.778 / 1.665 | 0.822 / 1.660 | 0.839 / 1.662 | -2.1 % / -0.1 % |
| SKY130 | ff_hot | V_low / V_stop, V | 1.260 / 1.851 | 1.140 / 1.849 | 1.140 / 1.849 | 1.193 / 1.840 | 1.176 / 1.840 | |
| SKY130 | ff_hot | packet on 200 pF, mV | 7.67 | 6.20 | 6.20 | 5.74 | 5.353 | +7.2 % |
| SKY130 | tt / ss_cold / ff_hot | largest \|FA - FB\|, mV | 1733 / 1594 / 1823 | 1505 / 1293 / 1705 | 1505 / 1293 / 1705 | 1115 / 1044 / 1119 | 1015 / 1004 / 1030 (held run); bench stress_mv 1081.0 / 1040.9 / 1100.4 | |
| SG13G2 | tt | iout, uA | 13.77 | 11.06 | 11.06 | 13.96 | 13.229 | +5.6 % |
| SG13G2 | ss_cold | iout, uA | 7.56 | 6.33 | 6.33 | 9.42 | 8.595 | +9.6 % |
| SG13G2 | ff_hot | iout, uA | 16.95 | 16.68 | 16.68 | 16.96 | 16.608 | +2.1 % |
| SG13G2 | tt | V_low / V_stop, V | 0.900 / 1.332 | 0.787 / 1.302 | 0.787 / 1.302 | 0.874 / 1.300 | 0.863 / 1.300 | |
| SG13G2 | ss_cold | V_low / V_stop, V | 0.855 / 1.408 | 0.639 / 1.234 | 0.639 / 1.234 | 0.743 / 1.233 | 0.738 / 1.244 | +0.7 % / -0.9 % |
| SG13G2 | ff_hot | V_low / V_stop, V | 0.945 / 1.370 | 0.937 / 1.370 | 0.937 / 1.370 | 0.945 / 1.367 | 0.945 / 1.367 | |
| SG13G2 | ff_hot | packet on 200 pF, mV | 4.24 | 4.17 | 4.17 | 4.24 | 4.152 | +2.1 % |
| SG13G2 | tt / ss_cold / ff_hot | largest \|FA - FB\|, mV | 1278 / 1068 / 1374 | 1195 / 1026 / 1366 | 1195 / 1026 / 1366 | 681 / 729 / 645 | 665 / 683 / 650 (held run); bench stress_mv 744.0 / 722.3 / 768.6 | |

The drive-edge model is within 15 % at every corner of both kits, and within 2.1 % on the ss_cold
levels. On SKY130 the transfer ends at VNW at every corner: the lvt switch is still on when the
half period ends. The step models put the stress 0.29 to 0.79 V above the simulated gap, and above
the build rule at every corner of both kits. The edge model puts it between 5 mV under and 100 mV
over the held run's gap and within 124 mV of the bench's stress_mv, which also covers the
open-loop start.
`tests/test_hand_vs_sim.sh` holds the 15 % limit at ss_cold on both kits for the current, V_low
and V_stop of the drive-edge model, and checks that the committed edge table, first halves
included, is still the bench's (3 %).

`bash tests/test_hand_vs_sim.sh` at commit 9864202 (2026-12-25, 52.6 s on one core) prints every
case PASS except four listed misses: hand_vs_sim_ss_cold and hand_vs_sim_refill_ss_cold (the step
models on SKY130), hand_vs_sim_refill_ss_cold_sg13g2 and hand_catch_agrees_ss_cold_sg13g2.

What the model leaves out: the drivers' resistance itself, which the two-piece edge follows only
through its three measured points; the well's lag behind the source, which forward-biases the
output switch by 34 mV in the SKY130 ss_cold held run (bench fwd_held_mv) and by 307 mV at the
open-loop start (fwd_mv); the swing's steepening far below threshold; and wiring.

## The drive edge

With the edges scaled (`bash studies/edge_speed.sh`), the model shows what the slow drivers buy.
Every time of an edge is scaled, its first half included; the 1 ns rows are straight 1 ns edges.
Stress is the largest \|FA - FB\| against the row pump_stress (1260 mV SKY130, 945 mV SG13G2).

| Kit | Edges | iout ss_cold, uA | iout tt, uA | iout ff_hot, uA | Stress ss_cold / tt / ff_hot, mV |
|---|---|---|---|---|---|
| SKY130 | all 1 ns | 9.18 | 16.30 | 22.83 | 1304 / 1439 / 1571 |
| SKY130 | measured x 0.1 | 9.44 | 16.71 | 23.48 | 1229 / 1320 / 1382 |
| SKY130 | measured x 0.5 | 9.58 | 16.73 | 23.28 | 1070 / 1124 / 1210 |
| SKY130 | measured | 9.56 | 16.64 | 22.96 | 1044 / 1115 / 1119 |
| SKY130 | measured x 2 | 9.50 | 16.44 | 22.28 | 1029 / 1084 / 1030 |
| SG13G2 | all 1 ns | 10.05 | 14.26 | 16.89 | 923 / 909 / 894 |
| SG13G2 | measured x 0.1 | 10.18 | 14.38 | 16.96 | 987 / 990 / 1012 |
| SG13G2 | measured x 0.5 | 9.72 | 14.11 | 16.96 | 792 / 753 / 728 |
| SG13G2 | measured | 9.42 | 13.96 | 16.96 | 729 / 681 / 645 |
| SG13G2 | measured x 2 | 9.15 | 13.84 | 16.94 | 680 / 627 / 584 |

On SKY130, straight 1 ns edges break the build rule by up to 0.31 V, and the measured edges keep
it with 141 mV to spare at no cost in current: with the lvt switch the current barely depends on
the edge speed. On SG13G2 the measured 3 ns edges keep 216 mV under the row.

## The halved capacitor (DR-8)

The fault halves XCA, one of the two branch capacitors. The plan's rule says that it removes a
quarter of the strength, so the start-up row catches it only while iout at ss_cold is below 4/3
of the need (6.9 uA SKY130, 6.6 uA SG13G2). The drive-edge model also runs the fault itself.

| Kit | Figure | First model | Second model | Bound | Drive edge | Schematic |
|---|---|---|---|---|---|---|
| SKY130 | iout / need | 2.806 | 1.128 | 1.128 | 1.386 | 1.492 |
| SKY130 | caught by the 4/3 rule | no | yes | yes | no | no |
| SKY130 | iout with XCA halved, uA | 14.28 | 5.46 | 5.46 | 7.00 | |
| SG13G2 | iout / need | 1.146 | 0.958 | 0.958 | 1.427 | 1.302 |
| SG13G2 | caught by the 4/3 rule | yes | yes | yes | no | yes |
| SG13G2 | iout with XCA halved, uA | 5.46 | 4.52 | 4.52 | 6.75 | |

The first three models average two twin pumps for the halved case; the drive-edge model runs the
two branches as they are. With the lvt switch the SKY130 pump is strong enough that the fault
escapes by the rule on the schematic (1.492) and by the drive-edge model, whose own run of the
fault gives 7.00 uA, above the 6.9 uA need. The extracted pump and `signoff run`'s fault run of the
lvt rectifier are not part of this edition, so whether the [[fault]] entry for SKY130 still holds
is open here. On SG13G2 the drive-edge model's current, 9.6 % above the schematic, puts the ratio
at 1.427, past 4/3, and its own run of the fault gives 6.75 uA, above the 6.6 uA need. The
schematic (1.302) and the extracted pump (1.218, rbb_pump on SKY130 and SG13G2, section Extracted
figures) are below 4/3, and the fault run in `signoff run` catches it at 5.38 uA. The [[fault]]
entry pump_cap_halved_sg13g2 therefore stays, and the model's disagreement with the schematic is
the listed miss hand_catch_agrees_ss_cold_sg13g2. By the drive-edge model, 3 units of MIM per branch would carry
the need on both kits (units_needed_ss_cold = 3). The SG13G2 cell keeps 4 units, because the
extracted current is 1.22 times the need and the model reads 10 % high there.

## Tables printed by the script

SKY130, `tclsh analysis/pump_sizing.tcl sky130` at 9864202:

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |
|---|---|---|---|---|
| C per branch, pF (4 units 16 x 16 um) | tt / ss_cold / ff_hot | 2.090 / 1.833 / 2.386 | | |
| Top-plate parasitic, fF | tt / ss_cold / ff_hot | 96.2 / 84.9 / 104.7 | | |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | tt | 0.850 (vtn) | 0.335 (vtp) | 0.011 (ir) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ss_cold | 0.959 (vtn) | 0.585 (vtp) | 0.065 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ff_hot | 0.762 (vtn) | 0.103 (vtp) | 0.011 (ir) |
| vout open loop at 5 uA, mV (none: cannot carry 5 uA) | tt / ss_cold / ff_hot | 1408 / 1177 / 1620 | 1898 / 1514 / 2263 | 2231 / 2096 / 2365 |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt / ss_cold / ff_hot | 0 / 0 / 0 | 11.48 / 0 / 26.09 | 25.62 / 19.36 / 30.66 |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 4 | 2 | 1 |
| Open-circuit VNW with that N, mV | ff_hot | 2802 | 3467 | 2467 |
| N needed for the 6.9 uA need | ss_cold | none to 32 | 2 | 1 (first model) |

SG13G2, `tclsh analysis/pump_sizing.tcl sg13g2` at 9864202:

| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |
|---|---|---|---|---|
| C per branch, pF (4 units 16 x 16 um) | tt / ss_cold / ff_hot | 1.546 / 1.393 / 1.700 | | |
| Top-plate parasitic, fF | tt / ss_cold / ff_hot | 81.2 / 76.3 / 86.1 | | |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | tt | 0.559 (vtn) | 0.432 (vtp) | 0.032 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ss_cold | 0.644 (vtn) | 0.553 (vtp) | 0.176 (vtp) |
| Vfall at VNW = 1.5 VDD - 50 mV, V (ends by) | ff_hot | 0.469 (vtn) | 0.311 (vtp) | 0.002 (ir) |
| vout open loop at 5 uA, mV | tt / ss_cold / ff_hot | 1062 / 879 / 1245 | 1169 / 942 / 1393 | 1600 / 1494 / 1704 |
| iout at VNW = 1.5 VDD - 50 mV, uA | tt / ss_cold / ff_hot | 0 / 0 / 0.28 | 0.75 / 0 / 5.92 | 13.77 / 7.56 / 16.95 |
| N that reaches 1.5 VDD - 50 mV at all | ss_cold | 3 | 2 | 1 |
| Open-circuit VNW with that N, mV | ff_hot | 2078 | 2122 | 1844 |
| N needed for the 6.6 uA need | ss_cold | none to 32 | 12 | 1 |

On both kits the gate-driven switch carries the need with one stage. The diode-connected PMOS,
taken as the fit's pfet, needs N = 2 on SKY130 (the lvt device) and gives 3.47 V open circuit at
ff_hot, far past the 1.8 V devices' ratings. On SG13G2 it needs N = 2 to reach the held point and
12 for the need. The nmos_diode figures above Vsb = 1.8 V are extrapolated.

## Against the architecture's statements

| Statement (architecture, Charge pump) | Hand analysis |
|---|---|
| \|Vth\| of the PMOS from 0.45 V (ff, 85 C) to 0.92 V (ss, -40 C) | the output switch is now the lvt pfet at L = 0.35 um: constant-current \|Vtp\| 0.103 V (ff_hot) to 0.585 V (ss_cold) |
| The diode-connected PMOS needs N = 4 at ss_cold and gives about 4.5 V open circuit at ff | with the lvt pfet N = 2 carries 6.9 uA at ss_cold and gives 3.47 V at ff_hot |
| The gate of an output switch rests at the other branch's low level, which is VDD | the refill stops below VDD at every corner: 0.992, 0.822 and 1.193 V by the drive-edge model, 0.986, 0.839 and 1.176 V simulated (SKY130 tt, ss_cold, ff_hot) |
| Flying-node floor at ss_cold about 2.05 V (VDD + \|Vtp\|) | the transfer ends at VNW, 1.660 V by the drive-edge model and 1.662 V simulated; the first model's VDD + \|Vtp\| is 1.725 V |
| Every gate and every drain-source sees at most VDD | holds within the build rule only because the edges are slow: 1044 to 1119 mV by the drive-edge model with the measured edges, 1304 to 1571 mV with 1 ns edges, against 1260 mV |
| A model that takes the edge as a step reads a third of the simulated current at ss_cold | with the lvt switch the step models read 19.36 uA (refill to VDD) and 7.78 uA (refill level) against 10.29 uA (SKY130); the drive-edge model reads 9.56 uA |
| About 2 pF per branch, little margin on either side (SKY130) | 1.83 to 2.39 pF (4 units); the drive-edge model needs 3 units for 6.9 uA at ss_cold and gives a 5.74 mV packet at ff_hot against the 7.5 mV row |
| SG13G2: strength from ss_cold to ff_hot about 1.4 times | 1.80 times by the drive-edge model (9.42 to 16.96 uA), 1.93 times in simulation (8.60 to 16.61 uA) |

## Context: the paper's Table 1

The paper "Reversed Body Bias Generator with Thin Barrier Oxide FDSOI for Low Voltage Operation"
(section 4, Table 1) boosts a simulated SRAM N-well with three-stage Dickson pumps in 65 nm FDSOI
at VDD 0.4 V and 1 MHz. Its saturated outputs are 1.0 V (NMOS), 1.14 V (PMOS, body at VDD) and
1.2 V (PMOS, clocked body), 0.63 to 0.75 of the ideal (N+1) VDD = 1.6 V, with rise times of 12.0,
1.83 and 0.88 ms. This pump is a single stage at 10 MHz: its simulated open-loop output at 5 uA
is 2.09 V at SKY130 ss_cold and 1.48 V at SG13G2 ss_cold, 0.91 and 0.87 of 2 VDD. The figures
differ in process, supply, stage count, frequency and load, so they are context, not a mark.

## Earlier editions

The analysis of the first two models against the SKY130 pump of c6a0e50, with the refill level,
the stress taken with a step edge, the measured edge times and the copies with one change each,
is in this document as of commit 431ebc8. The drive-edge model with straight edges and the
on-state gate capacitance, on the SKY130 rectifier with pfet_01v8 at L = 0.15 um, is in this
document as of commit 1b0f096.
