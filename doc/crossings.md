# Corner crossings

The locked corners hold each process at one temperature and one supply, so sf and fs are only
seen at 27 C and the extremes of temperature only with ss and ff. The specification's range is
-40 to 85 C and VDD +-5 % at every process corner. A cell's corners therefore count as closed
only once its shortest bench has run at the crossings: every process corner at -40 and 85 C and
at both supply limits, and the passives set against the transistors, on the extracted netlist.
`studies/corner_crossings.sh` runs them, and CI keeps what they find in range rows and a sixth
SKY130 corner.

## Crossings

Each kit has 44 points: the five processes with nominal passives, and ss with res and cap high,
ff with res and cap low, sf and fs with both high and with both low (wcs for high and bcs for low
on SG13G2), each at -40 and 85 C and at VDD - 5 % and + 5 %. The comparator's offset runs its 40
mismatch samples at the crossings of the three locked mismatch corners (tt, ss_cold and ff_hot,
with their passives), 12 points. The corners are defined in `studies/crossings_sky130.toml` and
`studies/crossings_sg13g2.toml`, which include the project's configurations, and
`studies/results/README.md` says how to run the study.

| Kit | Cell | Benches crossed | Points |
|---|---|---|---|
| SKY130 | rbb_pump with its two rbb_rectifier | pump | 44 |
| SKY130 | rbb_divider | divider | 44 |
| SKY130 | rbb_comparator | decision, offset (the headroom row), offset with 40 samples | 44, 44 and 12 |
| SKY130 | sram8x8 and sram8x8_well | wellload, pattern, leakage | 44 each |
| SG13G2 | rbb_pump with its two rbb_rectifier | pump | 44 |

The study's corner list replaces each row's own, so comparator_decision, well_load_match,
pump_fwd and pump_iout are judged at every crossing too.

## Results

Run P: `bash studies/corner_crossings.sh all -j 6` at commit 9109dfd on 2026-12-25 crossed the
pump before its mend and every other built cell of both kits. Run V: `bash
studies/corner_crossings.sh sky130 -j 7` at commit c62451b on 2026-12-25 crossed every built SKY130
cell again with the mended pump (low-threshold rectifier, doc/pump.md, Forward bias: cause and
mend). The SG13G2 cells did not change, so run P stands for them. `studies/results/
corner_crossings_sky130.md` (run V) and `corner_crossings_sg13g2.md` (run P) give every row at
every point and the pump's forward bias and stress from each start. Run V took 3,156
core-seconds and run P 1,012 on SG13G2.

| Kit | Row | Limit | Worst | Where | Points missed |
|---|---|---|---|---|---|
| SKY130 | pump_fwd_range (worst start) | at most 300 mV | 275.1 mV | sf, res and cap low, -40 C, 1.26 V, EN-falling start | 0 of 44 |
| SKY130 | pump_fwd_margin (worst start) | at most 270 mV | 275.1 mV | as above | 3 of 44 |
| SKY130 | pump_fwd (idle start) | at most 300 mV | 266.6 mV | sf, res and cap low, -40 C, 1.26 V | 0 of 44 |
| SKY130 | pump_iout | at least 6.9 uA | 7.149 uA | fs, res and cap low, 85 C, 1.14 V | 0 of 44 |
| SKY130 | pump_stress_range | at most 1260 mV | 1128.5 mV | ss, res and cap high, -40 C, 1.26 V | 0 of 44 |
| SKY130 | pump_packet | at most 7.5 mV | 6.23 mV | sf, res and cap high, 85 C, 1.26 V | 0 of 44 |
| SKY130 | pump_start, pump_settle | -10 to 10 mV, -1 to 1 % | 0 mV, 0.42 % | | 0 of 44 |
| SKY130 | pump_eff (stretch) | at least 40 % | 36.4 % | fs, res and cap low, 85 C, 1.14 V | 2 of 44 |
| SKY130 | well_load_match | -2 to 2 % | 3.53 % | fs, 85 C, 1.26 V | 11 of 44 |
| SKY130 | divider_ratio | -500 to 500 ppm | -161 ppm | ss, res and cap high, 85 C, 1.26 V | 0 of 44 |
| SKY130 | divider_lag, divider_lag_vdd | at most 50 ns | 0.7 ns, 0.9 ns | | 0 of 44 |
| SKY130 | comparator_decision | at most 50 ns | 12.7 ns | ss, res and cap high, -40 C, 1.14 V | 0 of 44 |
| SKY130 | comparator_headroom | at least 100 mV | 295.4 mV | sf, res and cap high, 85 C, 1.26 V | 0 of 44 |
| SKY130 | comparator_offset_sigma | at most 4 mV | 1.04 mV | ss_cold's passives, 85 C, 1.14 V | 0 of 12 |
| SKY130 | array_pattern | 0 errors | 0 | | 0 of 44 |
| SKY130 | well_load_start | -10 to 10 mV | 0.01 mV | | 0 of 44 |
| SKY130 | leakage_cut (stretch) | at least 3 | 5.73 | fs, 85 C, 1.14 V | 0 of 44 |
| SG13G2 | pump_fwd_range | at most 300 mV | 196.8 mV | ss, -40 C, 0.945 V | 0 of 44 |
| SG13G2 | pump_stress_range | at most 945 mV | 794.6 mV | ss, res and cap wcs, -40 C, 0.945 V | 0 of 44 |
| SG13G2 | pump_iout | at least 6.6 uA | 8.47 uA | sf, res and cap bcs, -40 C, 0.855 V | 0 of 44 |
| SG13G2 | pump_packet | at most 7.5 mV | 4.10 mV | fs, res and cap wcs, 85 C, 0.945 V | 0 of 44 |
| SG13G2 | pump_start, pump_settle | -10 to 10 mV, -1 to 1 % | 0 mV, -0.70 % | ss, 85 C, 0.945 V for the settle | 0 of 44 |

The mended SKY130 pump meets every pump row at every crossing. Its forward bias is highest at sf
and -40 C with 1.26 V (274.6 to 275.1 mV from the EN-falling start, whatever the passives) and at
ss and -40 C with 1.26 V (262.5 and 262.6 mV). pump_fwd_margin's 270 mV, which CI holds at the
configuration's corners only (DR-19), is exceeded at those three sf points. The current is lowest at
fs, 85 C, 1.14 V, where the low-threshold switches leak: 7.15 uA with the passives low, 3.6 %
above the row, and 8.32 uA with nominal passives. Before the mend (run P) the pump forward-biased
its wells by up to 387.3 mV at 10 of 44 points, all at -40 C, and missed the current at sf_cold
(6.794 uA). The reduced well load misses at fs at 85 C at both supplies, fs at -40 C and 1.26 V
and ss at 85 C and 1.26 V, whatever the passives (DR-22). Every other row of every built cell is
met at every crossing.

On SG13G2 every pump row is met at every crossing. The two points where the review found a wrong
start (ss at -40 C and 0.945 V, with nominal and wcs passives) now start at VNW = VDD and read
196.4 and 195.9 mV of forward bias from the idle start and 783 and 795 mV of stress. The first
run of the study, before the bench's start check, read 1,055 and 1,058 mV of stress there.

## What CI holds

Both configurations repeat the pump rows over the range, and SKY130 adds two corners where a
crossing found the pump weakest: sf_cold (sf, -40 C, 1.14 V, res and cap low), where the pump
before its mend forward-biased its wells most and carried least current (DR-25), and fs_hot (fs,
85 C, 1.14 V, res and cap low), where the mended pump carries least current (run V). Every row
without a corner list holds at both.

| Row | Figure | Points a kit | Judged against |
|---|---|---|---|
| pump_fwd_range | fwd_worst_mv, the worst of the three starts | every corner at -40 and 85 C and both supply limits | pump_fwd's 300 mV |
| pump_stress_range | stress_worst_mv | as above | pump_stress's limit |
| pump_iout_range | iout_ua | as above | pump_iout's limit |
| pump_packet_range | packet_mv | as above | pump_packet's 7.5 mV |
| pump_start_range, pump_settle_range | vnw_start_mv, settle_err_pct | as above | 10 mV, 1 % |
| well_load_match_range (SKY130) | wellload.err_pct | as above | 2 % |
| well_load_start_range (SKY130) | wellload.vnw_start_mv | as above | 10 mV |

The present rows keep gating the configuration's corners (DR-27). well_load_match_range stands on
`signoff/pending` with its figure until the reduced load is refitted, and so does the efficiency
stretch at fs_hot. The range rows hold 28 points on SKY130 and 20 on SG13G2, a subset of the
study's 44: the passives crossings other than sf_cold and fs_hot are seen by the study only.

## Still to cross

rbb_clkgen, rbb_clamp, rbb_por, sram8x8_pwr and rbbgen on SKY130, and every SG13G2 cell but the
pump and the rectifier, are not built yet. Each runs its crossings as it lands, and
design:study:corner_crossings stays on `signoff/pending` until then.
