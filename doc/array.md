# sram8x8: the array and its well load

sram8x8 is the load that the generator exists for: 64 6T cells drawn by the project under the
kit's logic rules, with the PFET wells on the pin VNW and the PFET sources on the array supply
VDDA, and beside them a source-bias standby switch on the cells' NMOS source line SL. In
standby you pump VNW to 1.5 VDD, which raises the threshold of every array PFET, and you pull
ACT low, which opens the footer so that the clamp holds SL a few hundred millivolts up (the
source-bias scheme of the leakage lecture notes, section 3, method B applied to a memory
array). The layout is described in doc/layout.md.

| Port | What |
|---|---|
| WL0 to WL7 | word lines, row r on WLr |
| BL0 to BL7, BLB0 to BLB7 | bit lines, column c on BLc and BLBc |
| ACT | high in active mode: the footer ties SL to VSS |
| VNW | the array's N-wells (every array PFET body) |
| VDDA | array supply: every PFET source |
| VSS | substrate and the footer's source |

## Cell and switch

| Device | Type | W / L (um) | Between |
|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42 / 0.15 | VDDA and Q, QB; body VNW |
| PD1, PD2 | nfet_01v8 | 0.84 / 0.15 | Q, QB and SL; body VSS |
| PG1, PG2 | nfet_01v8 | 0.42 / 0.15 | BL, BLB and Q, QB; gate WL |
| XMF (footer) | nfet_01v8 | 8 / 0.15, nf 4 | SL and VSS; gate ACT |
| XMC (clamp) | nfet_01v8 | 1 / 0.15, diode | SL and VSS |

The cell ratio is 2 (PD against PG) and the access device is stronger than the pull-up, so reads
leave the cells as they are and writes flip them; the pattern bench reads every bit back at
every corner (run A). The pull-up is as wide as the access device, so with local mismatch at
fs_hot a write can leave a cell unchanged, and the pattern test then fails. In active mode the
footer carries the read current of a whole row; its drop on SL during a read was not measured.
In standby the clamp, a diode-connected NMOS, conducts whatever the array leaks into SL, so SL
settles where the clamp's subthreshold current equals the array's leakage. After extraction that
is 0.18 V (sf) to 0.52 V (fs) with the well at VDD (0.34 V at tt), and mostly lower with the
well raised, because the PFETs then leak less (run A). With local mismatch at fs_hot, cells can
lose their data in standby while VNW is still at VDD, so raise VNW before you pull ACT low.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| benches/pattern.sp | writes a checkerboard row by row through ideal bit line drivers and word line pulses, reads every row back through bit lines precharged to VDD (10 fF each), then the same with the inverse pattern; 32 cycles of 10 ns; a bit counts as an error if its bit line split at the end of the word line pulse has the wrong sign or is under 50 mV | errors (row array_pattern), worst_mv |
| benches/leakage.sp | writes every cell, enters standby (bit lines at VDD, ACT low) and holds 5 s in 200 steps, once with the well at VDD and once at 1.5 VDD; after each hold ngspice's device table (`show`) goes to a file, and benches/leakage_post.py sums it | ich_vdd_pa, ich_hi_pa, cut_ratio (stretch row leakage_cut), ijunc_hi_pa; the pin currents ivdda_vdd_pa, ivdda_hi_pa, ivnw_hi_pa; sl_vdd_mv, sl_hi_mv |
| benches/wellload.sp | charges VNW from VDD to 1.5 VDD with 0.5 uA, once on the whole extracted array in standby and once on sram8x8_well | t_full_ns, t_reduced_ns, err_pct (row well_load_match, within 2 %) |

The leakage figure is the off PFETs' channel current, as the design review's DR-11 asks, and
not the VDDA pin current. The post-processor takes every PFET whose gate sits on one of its own
terminals (within VDD/4) as off, sums their drain current (`id`, the channel current of the
BSIM4 model, which excludes the junctions), and refuses a table in which not exactly half the
PFETs are off, since every cell that holds its state has one off pull-up. The junction current
ijunc_hi_pa is the sum of every array PFET's source and drain junction currents with the well
at 1.5 VDD. The pin current is no measure of either. At ss_cold it is 0.037 pA with the well
raised against a channel current of 0.00016 pA, because the on pull-ups also feed the off
pull-downs' leakage and the junctions, and the cut taken from the pin would read 4.2 instead of
69 (run A).

The bench sets gmin to 1 fS. ngspice's default of 1 pS sits across every junction and passes
about 1.7 pA a PFET, as much as the channel current at tt. It also integrates with Gear's method,
because the trapezoidal rule rings in the supply currents at the long steps of the hold. The
hold is long because SL settles only through subthreshold and junction currents: at ss_cold a
2 s hold leaves it 3 mV short of a 20 s one (run S2).

## Figures

Run A, after extraction. Currents are sums over the whole array, in pA.

| Corner | errors | worst split (mV) | cut_ratio | channel, well at VDD | channel, well at 1.5 VDD | junctions, well at 1.5 VDD | VDDA pin, VDD | VDDA pin, 1.5 VDD | SL, VDD (mV) | SL, 1.5 VDD (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1156 | 19.97 | 326.0 | 16.33 | 0.318 | 326.7 | 17.46 | 343 | 238 |
| ss_cold | 0 | 1099 | 69.41 | 0.01084 | 0.000156 | 0.203 | 0.156 | 0.0372 | 226 | 252 |
| ff_hot | 0 | 1214 | 7.648 | 76512 | 10005 | 50.07 | 76620 | 10136 | 455 | 359 |
| sf | 0 | 1155 | 37.33 | 6.385 | 0.171 | 0.322 | 17.79 | 12.48 | 177 | 164 |
| fs | 0 | 1158 | 10.35 | 9195 | 888.6 | 0.305 | 9195 | 888.7 | 525 | 439 |

Both rows that the array carries are met at every corner: array_pattern (0 errors, at most 0)
and the stretch row leakage_cut (7.65 at ff_hot is the least, at least 3). The well-load row
well_load_match, at tt only, reads 1.13 % (142.2 ns for the whole array, 143.8 ns for
sram8x8_well). The cut is smallest at ff_hot, where the channel current is largest and the
body effect buys the fewest decades for the same shift, and largest at ss_cold. The sf corner
shows how little the pin says: its VDDA current falls by 1.4 times while the off pull-ups' channel
current falls by 37.

## The leakage cut by hand

The lecture notes' body-effect equation (section 1) gives the threshold shift of the off PFETs
when the well rises by |VBS| = 0.5 VDD = 0.6 V above their sources:

    dVth = gamma (sqrt(|VBS| + 2 psi) - sqrt(2 psi))

With gamma taken as the long-channel K1 of the kit's pfet_01v8 card (0.434 V^0.5, the model
pshort_model.1) and 2 psi = 2 kT/q ln(NDEP/ni) = 0.861 V (NDEP 1.7e17 cm^-3, ni 1e10 cm^-3,
300 K), dVth is 0.122 V. The subthreshold current then falls by 10^(dVth/S). S was taken from
a DC sweep of one pfet_01v8 (W 0.42, L 0.15) at tt with |VDS| = VDD - SL, between VGS = 0 and
0.1 V: 99.5 mV a decade. The hand figure is 16.8 against the extracted array's 19.97 at tt (run
A), a ratio of 1.19, and against the schematic's 19.86 (run T1). tests/test_array_benches.sh
makes this comparison on the schematic and fails outside a factor of 1.5, which a sign error (a
cut below 1) or a doubled shift (a cut near 280) cannot pass.

## Reduced well load

The top benches hang sram8x8_well on VNW instead of the whole array. analysis/reduce_well.py
writes it from the extracted netlist (`make cells/sky130/sram8x8_well.spice`, which runs `signoff
extract` first), and the file says so in its first lines.

| Element | From |
|---|---|
| XDS, XDH, XDL | the kit's P+ to N-well diode (sky130_fd_pr__diode_pd2nw_05v5) with the drawn P+ areas and perimeters of all 128 PFETs: the ends on VDDA to VDDA, half of the other ends to VDDA and half to VSS, since each cell holds one storage node high and one low |
| CS, CG | the extracted wiring capacitance on VNW, to VDDA and to every other net (taken as VSS) |
| CBS, CBG | the PFETs' body charge beyond their diodes: the gate-edge junction, which the BSIM4 card gives a larger capacitance than the diode's sidewall, and the charge under the gate; one device of each drawn shape, off (gate and source on VDDA) and on (gate low), is simulated at tt while its well rises from VDD to 1.5 VDD, and its diodes' charge is subtracted |

Without CBS and CBG the reduced load charged 26.6 % faster than the whole array (run S1): the
PFETs take about 0.25 fF each beyond their diodes, 32.8 fF for the array (CBS 15.9 fF, CBG
16.9 fF) against about 118 fF in all.
tests/test_reduce_well.sh checks the reduction on a small netlist whose sums are written out in
the test's comments, refuses broken inputs, and fails when the committed sram8x8_well differs from a
reduction of the array as now drawn.

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| A | `signoff run signoff/rbbgen_sky130.toml -j 6` | 7b99dc8 | 2026-12-25 |
| T1 | `bash tests/test_array_benches.sh` (in `make test`) | 559298d | 2026-12-25 |
| S1 | `signoff sim signoff/rbbgen_sky130.toml wellload --corner tt`, with sram8x8_well written by that commit's analysis/reduce_well.py, which had no CBS and CBG | d70f241 | 2026-12-25 |
| S2 | the leakage run folder at ss_cold copied and rerun with `ngspice -b` holding 2, 20 and 200 s in 10 ms steps (the deck then held 0.2 s in 1 ms steps) | f49e678 | 2026-12-25 |
