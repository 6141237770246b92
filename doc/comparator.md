# Divider and comparator on SKY130

The regulation loop senses VNW without a reference. rbb_divider gives a tap of VNW (a = 5/9)
and a tap of VDD (b = 5/6) from one array of res_xhigh_po units, and rbb_comparator decides at
each CLK rising edge whether the VNW tap lies above the VDD tap. The two taps are equal when
VNW = 1.5 VDD, so the trip follows VDD and needs only the resistor ratio to hold.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| rbb_divider | VNW | input | the rail that is divided (a = 5/9) |
| | TAPN | output | VNW tap, about 1.0 V at tt |
| | TAPD | output | VDD tap (b = 5/6) |
| | VDD, VSS | supply | VDD feeds the VDD divider only |
| rbb_comparator | INP, INN | input | TAPN and TAPD, common mode 0.95 to 1.05 V |
| | CLK | input | 10 MHz; the latch evaluates while CLK is high and resets while it is low |
| | OUTP, OUTN | output | full-swing decision, held through the reset half; OUTP high means INP was above INN at the last rising edge |
| | VDD, VSS | supply | |

## Divider

Both dividers run 0.2 V a unit, so they draw the same current (0.80 uA at tt, 0.89 uA at
ss_cold, 0.99 uA at ff_hot, extracted). Each unit is a sky130_fd_pr__res_xhigh_po_1p41 of
L = 169.25 um (about 250 kOhm). The 15 units stand in one row between two end dummies, in the
order N1 D1 N9 N6 D2 N5 D6 N4 D5 N3 D4 N7 N8 D3 N2, so both strings and both legs of each
string have their centroid at the row's centre.

| Figure | Value | Run |
|---|---|---|
| ratio_err_ppm, every corner | -146 to -161 ppm (limit +-500) | sign-off run A |
| tap_lag_ns, every corner | 0.7 ns (limit 50) | sign-off run A |
| tapd_lag_ns, tt, ss_cold and ff_hot | 0.9 ns (limit 50) | run C |
| ratio sigma, 40 mismatch samples at tt | 1030 ppm | study S1 |
| area | 9901.5 um2 | sign-off run A |

The ratio error comes from the model's substrate voltage coefficient. The units of the VNW
divider sit up to 0.6 V higher above the substrate than those of the VDD divider. The +-500 ppm
row keeps the systematic part of the trip within 0.9 mV of VNW, a ninth of the accuracy
budget's 8 mV systematic term.

The unit width was chosen by the ratio's mismatch (study S1, `studies/divider_sizing.sh`). With
w = 0.69 um the ratio sigma is 2070 ppm, which puts 11 mV (3 sigma) onto VNW and leaves the
high side of the accuracy budget with less than 1 mV. With w = 1.41 um it is 1030 ppm (5.6 mV
at 3 sigma). This is still above the plan's 0.08 % target, and it costs area: the divider alone
takes about half of the 20,000 um2 of the area row (a stretch row).

Each leg carries a compensation capacitor of 6 x 6 um cap_mim_m3_1 units, so that a tap follows
its rail within a clock. The comparator's input hangs on both taps, adds about two units of
capacitance to each bottom leg, and is counted in the bottom legs: 10 units over 6 on the VNW
divider and 20 over 2 on the VDD divider. The taps take the top plates. The divider bench
therefore holds the comparator (idle, CLK low) on the taps. Without that correction the VNW tap
still misses its final value by more than 1 mV after 175 to 213 ns (study S1, variant C).

## Comparator

| Stage | Devices | Notes |
|---|---|---|
| preamplifier | NMOS pair W 5 L 2, two units a device, common-centroid with end dummies; loads of 5 units and a tail of 3 units of res_xhigh_po_0p35 (250 kOhm each) | no bias branch: the load drop is (VCM - VGS) times a resistor ratio; gain 7.5 to 8.5 |
| StrongARM latch | input pair W 2 L 0.5 (common-centroid), clocked tail W 4, NMOS cross pair W 2, low-Vt PMOS cross pair W 2 L 0.35, four precharge PMOS | regeneration in NMOS devices behind the preamplifier's gain |
| buffers | two inverters | the SR latch's state does not load RN and RP unequally |
| SR latch | two NOR gates | holds the decision through the reset half |

The common mode sits 0.19 V below VDD at ss_cold, which leaves a diode-connected PMOS load no
gate drive (DR-5), so the loads are resistors of the divider's kind. The PMOS cross pair is
low-Vt. Near the trip at ss_cold both latch outputs first sag toward mid-rail, where a standard
PMOS (|Vtp| up to 0.92 V) has no gate drive left. With a standard pfet_01v8 pair (W 2 L 0.15)
the schematic takes 36.9 ns to decide 0.1 mV past the trip, with the low-Vt pair 8.4 ns (run
S5), and extraction adds about half again.

| Figure | tt | ss_cold | ff_hot | sf | fs | Run |
|---|---|---|---|---|---|---|
| offset sigma, 40 samples, mV (limit 4) | 0.98 | 1.00 | 1.00 | | | A |
| offset sigma, 40 samples, schematic, mV | 1.49 | 1.47 | 1.87 | | | S2 |
| offset sigma, 120 samples, mV | 1.15 | | | | | S3 |
| offset sigma, 120 samples, schematic, mV | 1.45 | | | | | S3 |
| preamplifier gain | 8.09 | 7.53 | 8.20 | 8.47 | 7.70 | A |
| pair_vds_mv (limit at least 100) | 431 | 564 | 332 | 391 | 470 | A |
| t_decide_ns, 0.1 mV past the trip (limit 50) | | 12.7 | | | | B |

The extracted comparator has a lower offset than its schematic, and the 120-sample runs show
that the difference is more than the spread of a 40-sample estimate (about 11 %). The likely
cause, which has not been checked by a separate run, is the latch nodes' extracted capacitance:
the latch's input pair then integrates longer before the cross pairs take over, so the cross
pairs' mismatch reaches the input smaller.

The latch is allowed 50 ns, the half period for which CLK is high. After that the latch resets
and the SR latch holds the decision. The decision bench finds the trip first (12 decisions
over +-5 mV) and then times one decision 0.1 mV above and one 0.1 mV below it, each flipping the
SR latch from the other state. A run whose output is not low before the edge counts the whole
period, so a failed preset cannot pass.

## Benches

| Bench | Holds | Method | Figures |
|---|---|---|---|
| divider | rbb_divider, and rbb_comparator on the taps with CLK low, so that its input capacitance counts as it does in the loop | operating point with VNW = 1.5 VDD, then 1 us with a 20 mV step on VNW at 100 ns and one on the divider's own VDD source at 500 ns (1 ns edges) | ratio_err_ppm (b/a against 1.5), tap_lag_ns and tapd_lag_ns (the last time each tap is more than 1 mV from its final value, after its rail's step), ivnw_ua, ivdd_ua, tapn_mv, tapd_mv |
| offset | rbb_comparator with ideal inputs at 5/6 VDD, 5 fF on each output | two operating points at +-1 mV for the gain and the pair's headroom; then one fresh 60 ns run a decision, CLK rising at 20 ns, OUTP - OUTN read at the end: both ends of +-16 mV first, then 12 halvings to 8 uV; a search whose ends do not decide both ways prints 16 mV | offset_mv, gain, pair_vds_mv |
| decision | as the offset bench, with a bench current pulse on OUTP in the first 5 ns | the trip by 12 halvings over +-5 mV; then two runs 0.1 mV above and below it, each with the SR latch preset to the other sense; from the CLK edge at 20 ns to the rising output at 90 % of VDD; a run whose output is not below 10 % of VDD just before the edge, or never rises, counts 99.9 ns | t_decide_ns (the larger), t_up_ns, t_dn_ns, trip_mv |

## Accuracy

The random term of the accuracy budget with these figures is 3 x sqrt((1.0 mV x 1.8)^2 +
(1030 ppm x 1.8 V)^2) = 7.8 mV on VNW, within the budget's 9 mV. The comparator's clocked
kickback on the taps (study S4, extracted) is 1.5 to 1.6 mV peak to peak on TAPN, mostly common
mode: the taps' difference moves 0.38 to 0.43 mV peak to peak, and its mean shifts by at most
0.003 mV.
Memory in the preamplifier shows as hysteresis on a slow two-way ramp: 0.02 mV between the way
up and the way down (test T1).

## Checks against a second figure

| Check | Figure | Second figure | Test |
|---|---|---|---|
| divider taps at tt, schematic | a = 0.555667, b = 0.833417 | 5/9 and 5/6 from the unit counts | T2, within 0.1 %; a tap one unit lower and swapped taps must fail |
| offset of mismatch sample 1 at tt, schematic | -3.043 mV by binary search | -3.023 mV from a slow two-way ramp (0.02 mV a clock) | T1, within 0.2 mV; swapped inputs and a doubled figure must fail |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| A | `signoff run signoff/rbbgen_sky130.toml -j 6` | a7441b5 | 2026-12-25 |
| B | `signoff sim signoff/rbbgen_sky130.toml decision --corner ss_cold` (extracted) | b205326 | 2026-12-25 |
| C | `signoff sim signoff/rbbgen_sky130.toml divider --corner C` (extracted) at tt, ss_cold and ff_hot | 63ded6c with the VDD step added to the divider bench | 2026-12-25 |
| S1 | `bash studies/divider_sizing.sh`, results in studies/results/divider_sizing.txt | be586ee | 2026-12-25 |
| S2 | `signoff sim signoff/rbbgen_sky130.toml offset --schematic --corner C` for each corner | b205326 | 2026-12-25 |
| S3 | `signoff sim signoff/rbbgen_sky130.toml offset --corner tt --samples 120`, with and without `--schematic` | a7441b5 | 2026-12-25 |
| S4 | `bash studies/comparator_kickback.sh`, results in studies/results/comparator_kickback.txt (and with `--schematic` in comparator_kickback_schematic.txt, commit ce6d1ba) | 21a1792 | 2026-12-25 |
| S5 | `signoff sim signoff/rbbgen_sky130.toml decision --schematic --corner ss_cold`, on the tree and on a copy with XM7 and XM8 as pfet_01v8 W 2 L 0.15 | b205326 | 2026-12-25 |
| T1 | `bash tests/test_offset_ramp.sh` | b205326 | 2026-12-25 |
| T2 | `bash tests/test_divider_hand.sh` | b205326 | 2026-12-25 |
