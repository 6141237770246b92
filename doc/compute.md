# Compute budget: measured cost

The architecture's Compute budget (after DR-17) gives all of CI 6,600 core-seconds, so that a
2-core machine finishes within the specification's 60 minutes, each kit's `signoff run` with its
faults 3,000 and the project's own tests 600. This table holds what each deck and the whole CI
cost when measured; rows are added as blocks land (the top block's row is
`design:budget:top_block` on signoff/pending).

| Item | Measured | Run |
|---|---|---|
| Extracted rbb_pump at tt, one core per simulated us | 2.2 to 2.4 s (73.3 and 78.9 s of one core for the bench's 33 us: 30 us open loop and 3 us held) | `ngspice -b run.sp` in the run folder of the tt corner, twice, with signoff's `.spiceinit` (one thread), commit c6a0e50 (extracted netlist of `signoff run -j 6`), 2026-12-25, 8-core machine with about 4 cores busy with other runs |
| Pump runs in one CI | 12: 5 on the extracted pump (spec, one a corner), 5 more for the fault pump_cap_halved (signoff reruns pump_iout at each corner on the faulted copy), 2 on the schematic at ss_cold (tests/test_hand_vs_sim.sh: the bench, and a copy of its held run) | configuration of commit c0981bf |
| The spec check (5 extracted pump runs) | 100 s wall | `.ci/run` below |
| The fault check (rebuild, extraction, 5 pump runs) | 103 s wall | `.ci/run` below |
| Project tests (tests/run_all.sh: 147 cases and 2 listed misses) | 111 core-seconds: test_layout_build.sh 85.1 (78.9 user + 6.2 system, 85.4 s wall), test_hand_vs_sim.sh 25.4, test_pump_sizing.tcl 0.25 | `/usr/bin/time` on each script in the clone of commit c0981bf, 2026-12-25, no other load |
| Whole CI, `.ci/run` on a fresh clone, HOME empty | 4 min 59 s wall on 8 cores; 966 s user + 19 s system = 985 core-seconds | `/usr/bin/time -v bash .ci/run` in a clone of commit c0981bf beside the project, 2026-12-25 00:30 UTC, no other load |
| Share of the budget then | 985 of 6,600 core-seconds (15 %) | the line above |
| Extracted rbb_comparator, offset bench, one mismatch sample (14 decisions of 60 ns and two operating points, 0.84 us in all) | 1.16 s at tt, 1.23 s at ss_cold: about 1.4 s of one core per simulated us | `ngspice -b run.sp` in the run folders tt_sample_1 and ss_cold_sample_1 of `signoff run signoff/rbbgen_sky130.toml -j 6`, with its `.spiceinit`, commit a7441b5, 2026-12-25 |
| Offset runs in one sign-off | 125: 120 for comparator_offset_sigma (40 samples at tt, ss_cold, ff_hot) and 5 for comparator_headroom, about 150 core-seconds | the line above |
| Extracted decision bench at ss_cold (12 decisions of 60 ns, two timed runs of 120 ns) | 1.36 s, one run a sign-off | as above |
| Extracted divider bench with the comparator (operating point and 1 us) | 2.55 s; 10 runs a sign-off (5 corners, 5 more for the fault divider_leg_missized) | as above |
| `signoff run signoff/rbbgen_sky130.toml -j 6` with the divider and comparator | 2 min 23 s wall; 587 s user + 14 s system = 601 core-seconds, of the 3,000 for the kit | `/usr/bin/time -v`, commit a7441b5, 2026-12-25, no other load |
| Project tests (tests/run_all.sh: 186 cases and 2 listed misses) | 89 core-seconds (83.5 user + 6.0 system, 86 s wall); tests/test_comparator_benches.sh, added later with 4 cases, 8.6 more | `/usr/bin/time bash tests/run_all.sh` on commit a7441b5, and `time bash tests/test_comparator_benches.sh` on b205326, 2026-12-25 |
| Whole CI, `.ci/run` on a fresh clone, HOME empty | 4 min 1 s wall on 8 cores; 707 s user + 23 s system = 730 core-seconds, 11 % of the 6,600 | `/usr/bin/time -v bash .ci/run` in a clone of commit 06c40ee beside the project, 2026-12-25 02:44 UTC, no other load |
| Whole CI, `.ci/run` on a fresh clone, HOME empty | 7 min 2 s wall on 8 cores; 1,140 s user + 33 s system = 1,173 core-seconds, 18 % of the 6,600; the rise from 730 came with the divider bench's VDD step and the new layout and divider tests, and was not split by part | `/usr/bin/time -v bash .ci/run` in a clone of commit 1037eed beside the project, 2026-12-25 03:20 UTC, no other load |
| Extracted sram8x8, pattern bench (32 cycles of 10 ns, 0.32 us) | 15.2 s at tt, 15.0 s at ss_cold: about 47 s of one core per simulated us while the bit lines switch; 5 runs a sign-off, about 76 core-seconds | `ngspice -b run.sp` in copies of the run folders of `signoff run signoff/rbbgen_sky130.toml -j 6`, with its `.spiceinit`, commit 7b99dc8, 2026-12-25, no other load |
| Extracted sram8x8, leakage bench (two holds of 5 s in 200 steps each) | 4.0 s at tt, 4.5 s at ss_cold; 5 runs a sign-off, about 21 core-seconds | as above |
| Extracted sram8x8 and sram8x8_well, wellload bench (0.4 us) | 2.1 s at tt, one run a sign-off; the whole array alone takes 2.4 s for those 0.4 us (about 6 s per simulated us while the well charges, 0.8 s once it is still), sram8x8_well alone 0.26 s for 10 us | as above; the split from copies of the wellload deck with one load each, commit 9142302 |
| Layout invariant check | 2.5 to 3 s wall a GDS, nearly all KLayout's start-up (the check itself 0.01 to 0.6 s); `make check-layout` on the five GDS 12.8 s wall, 11.5 s user | `time klayout -b -r layout/check_layout.py -rd gds=...` (the script now lies in `checks/`) on each of the four older GDS, and `time make check-layout`, commits 559298d and 7b99dc8, 2026-12-25 |
| SG13G2 rule script | 1.85 and 1.90 core-seconds on rbb_rectifier and rbb_pump, nearly all KLayout's start-up (the script itself 0.01 s); `make check-sg13g2-rules` on both 5.0; tests/test_sg13g2_rules.sh 26 to 31 core-seconds (22.5 to 27.0 user, 3.4 to 4.2 system) in three runs with the GDS built | `/usr/bin/time -f %U+%S` on each, commit 40537d6 with the script added, 2026-12-25 |
| `make test` (project tests, 255 cases and 2 listed misses, then `signoff run`) | 10 min 25 s wall on 8 cores; 1,387 s user + 57 s system = 1,444 core-seconds | `/usr/bin/time -v make test`, commit 559298d (its well_load_match row still failed as a schematic row; fixed in 7b99dc8), 2026-12-25, no other load |
| `signoff run signoff/rbbgen_sky130.toml -j 6` with the array | 5 min 11 s wall; 1,117 s user + 28 s system = 1,144 core-seconds, of the 3,000 for the kit (spec 149 s wall, faults 161 s wall) | `/usr/bin/time -v`, commit 7b99dc8, 2026-12-25, no other load |
| Whole CI with the array, `.ci/run` on a fresh clone, HOME empty | 10 min 19 s wall on 8 cores; 1,326 s user + 56 s system = 1,382 core-seconds, 21 % of the 6,600 | `/usr/bin/time -v bash .ci/run` in a clone of commit c184e3f beside the project, 2026-12-25 04:55 UTC, no other load |

Wire resistance ("rc" extraction) was measured once and is not used: about five times the time
of capacitance alone at ss_cold for a change under 1 % in the pump's figures (doc/pump.md,
Extracted figures).

## Pump bench with ngspice's own step

The pump bench no longer runs 30 us open loop and 3 us held at a fixed 0.2 ns step. It runs
2 us from VNW = VDD at a 2 ns maximum step, the first 0.2 us again at 20 ps, 1.5 us held at
1.5 VDD - 50 mV, and settling steps of 0.7 us, with `trtol=1` (doc/pump.md, Bench). The runs
below had six secant steps, 7.9 us in all. Commit ceb56bf replaced them with at most eight steps
of false position (at most 9.3 us), because the halved capacitor on SG13G2 did not settle in six;
the clean pumps settle in three or four steps, and their figures in the sign-off runs below
match the "after" column within 0.1 %. The table gives each figure before and after, extracted SKY130 pump, for each corner.

| Figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| iout_ua | 17.719 / 17.660 | 8.266 / 8.258 | 25.009 / 24.936 | 17.286 / 17.259 | 15.223 / 15.183 |
| packet_mv | 4.4466 / 4.4461 | 2.0877 / 2.0834 | 6.2786 / 6.2533 | 4.3514 / 4.3438 | 3.8141 / 3.8202 |
| idd_ua | 38.292 / 38.197 | 19.483 / 19.442 | 53.218 / 53.011 | 37.414 / 37.320 | 33.522 / 33.372 |
| eff_pct | 67.48 / 67.43 | 61.78 / 61.85 | 68.63 / 68.69 | 67.38 / 67.44 | 66.23 / 66.35 |
| fwd_mv | 240.34 / 251.02 | 289.17 / 295.61 | 199.92 / 202.29 | 274.82 / 274.96 | 232.49 / 237.42 |
| fwd_open_mv | 240.34 / 251.02 | 289.17 / 295.61 | 199.92 / 202.29 | 274.82 / 274.96 | 232.49 / 237.42 |
| fwd_held_mv | 43.53 / 46.03 | 91.35 / 90.71 | 75.11 / 79.97 | 106.08 / 122.50 | 23.11 / 23.37 |
| stress_mv | 1102.7 / 1098.5 | 1004.5 / 1049.3 | 1147.7 / 1139.5 | 1098.0 / 1098.0 | 1100.0 / 1098.9 |
| vout_mv | 2223.6 / 2224.5 | 1741.7 / 2056.4 | 2334.4 / 2333.8 | 2221.6 / 2224.7 | 2218.8 / 2223.5 |
| ripple_mv | 1.066 / 1.011 | 3.210 / 0.538 | 1.260 / 1.278 | 1.047 / 0.923 | 1.197 / 0.976 |
| core-seconds of `signoff sim` | 47.8 / 7.5 | 49.3 / 9.9 | 53.2 / 7.2 | 62.1 / 7.3 | 52.1 / 7.2 |

Each cell gives the figure before and after the change. The runs were
`/usr/bin/time signoff sim signoff/rbbgen_sky130.toml pump --corner C --samples 0 --out DIR` with
the extracted pump (`make build/gds/sky130/rbb_pump.gds` first), on 2026-12-25 between 05:49 and
06:11 UTC. The cells and layout are those of commit f575fb4. The "before" runs used the bench of
f575fb4 and the "after" runs used the changed bench in the same worktree. Core-seconds are user
plus system time and include the extraction (about 2 s). Up to three runs shared the 8-core
machine with other work.

The five corners went from 265 to 39 core-seconds. A sign-off runs the bench 10 times (five
corners and five pump_iout reruns for pump_cap_halved), so the pump's share falls from about
530 to about 80 core-seconds, taking the fault's runs at the corners' average. The faulted
copy was run once at ss_cold (7.2 core-seconds, 5.86 uA against the 6.9 uA row, so the fault
is still caught). On SG13G2 (schematic, ss_cold) the bench took 5.6 core-seconds against 31.8
before.

Where a figure moved by more than 2 %, the old bench was not settled or did not resolve a
spike, as doc/pump.md (Bench) explains. vout_mv, ripple_mv and stress_mv at ss_cold, and
ripple_mv at tt, sf and fs, were read before the output had settled. fwd_open_mv and
fwd_held_mv are peaks of under a nanosecond that a fixed 0.2 ns step reads low.

## Sign-off runs of both kits

| Run | Wall time | Core-seconds | Share of its budget |
|---|---|---|---|
| `signoff run signoff/rbbgen_sky130.toml -j 4` | 2 min 29 s | 501 user + 17 system = 518 | 17 % of 3,000 |
| `signoff run signoff/rbbgen_sg13g2.toml -j 4` (drc, lvs and pex of two cells, the pump at five corners, the capacitor fault) | 1 min 13 s | 185 user + 3 system = 188 | 6 % of 3,000 |

Both were timed with `/usr/bin/time -v` on the tree of commit ceb56bf, 2026-12-25, run side by
side on the 8-core machine. The SKY130 run took 1,144 core-seconds before the
pump bench changed (commit 7b99dc8, above).

| Whole CI with both kits, `.ci/run` on a fresh clone, HOME empty | Wall time | Core-seconds | Share of 6,600 |
|---|---|---|---|
| tests (343 cases, 2 listed misses), both kits' GDS and both `signoff run` | 7 min 54 s | 942 user + 52 system = 994 | 15 % |
| the same with pair_cc, divider and the EXTBlock fix-up on SG13G2 (368 cases, 2 listed misses) | 9 min 5 s | 1,085 user + 63 system = 1,148 | 17 % |
| the same with the drive-edge hand analysis on both kits, the SG13G2 rule script and the invariant tests in one KLayout process (537 cases, 4 listed misses) | 11 min 48 s | 1,342 user + 73 system = 1,414 | 21 % |

Timed with `/usr/bin/time -v bash .ci/run` in clones of commits bb74044 (2026-12-25, while one other
job shared the 8-core machine), de4cba4 (2026-12-25, ended 07:14 UTC, no other load) and db5dc06
(2026-12-25, ended 09:34 UTC, with a few single-core Tcl tests of a few seconds alongside) beside
the project. The project's tests alone took 318 s user + 32 s system = 350 core-seconds of their
600 (`/usr/bin/time -v bash tests/run_all.sh` on commit bb74044's tree, 2026-12-25).

The project's tests of db5dc06 alone took 483 s user + 44 s system = 527 core-seconds of their 600
(`/usr/bin/time bash tests/run_all.sh` in the same clone after its CI run, 8 min 33 s wall). The
largest are tests/test_layout_build.sh (183 core-seconds), tests/test_offset_ramp.sh (74),
tests/test_hand_vs_sim.sh (61: the pump bench and a held copy at a 20 ps step on each kit, the
SG13G2 copy alone 24), tests/test_layout_invariants.sh (52, and 135 before its small layouts
were checked in one KLayout process) and tests/test_add_extblock.sh (51). tests/test_pump_sizing.tcl
takes 13.5 core-seconds, most of it the drive-edge model's runs of 0.1 to 0.4 s each, and
tests/test_sg13g2_rules.sh 26 to 31 (per-script `/usr/bin/time` in a clone of e062a92 and on the tree of db5dc06,
2026-12-25). The tests of db5dc06 left 73 core-seconds of their budget, so the next test that
runs a simulation or a KLayout start per case must batch, or an older one must shrink first.

The tests of 55fa715, with the ring and tap ties of the layout invariant check and their 23 cases
batched into its one KLayout process, took 441 s user + 38 s system = 479 core-seconds (562 cases,
4 listed misses, 7 min 51 s wall, `/usr/bin/time bash tests/run_all.sh` with the GDS built,
2026-12-25, beside other jobs on the machine). tests/test_layout_invariants.sh took 23.6 and 25.6
core-seconds in two runs with the ties and 25.5 and 27.9 in two runs of 296fba8 before them.


## Range rows, three starts and the crossings

The pump bench now runs three starts, an operating point before each run and, where the held
current drifts, 80 held periods (doc/pump.md, Bench). The range rows add a temperature and supply
sweep at every corner, and SKY130 has a sixth corner, sf_cold. signoff runs each point of a bench
once for every row that asks for it, so the range rows share their runs.

| Item | Measured | Run |
|---|---|---|
| Extracted pump bench at ss_cold, one run, SKY130 | 10.1 and 11.9 s against 5.9 and 6.5 s for the bench of 296fba8 | `ngspice -b` on the run deck of `signoff run signoff/rbbgen_sky130.toml` at commit 625d28b, and on a copy with the bench of 296fba8, twice each, with signoff's `.spiceinit`, 2026-12-25, no other load |
| The same on SG13G2 | 18.7 and 20.5 s against 13.8 and 15.2 s | as above, with `signoff/rbbgen_sg13g2.toml` |
| Where the SKY130 run goes | 4.0 s of analysis in the three starts against 3.0 s for the one start before; the rest is the operating point and the `reset` before each run, and the peak searches over the 20 ps runs | `rusage time` after each analysis in a copy of the same deck |
| Pump runs in one sign-off | SKY130: 6 at the locked corners and sf_cold, 24 for the range rows, 5 for pump_cap_halved (pump_iout holds the five locked corners); SG13G2: 5, 20 and 5 | configurations of commit 625d28b |
| Wellload runs in one SKY130 sign-off | 1 at tt and 24 for the range rows, about 2 core-seconds each | as above |
| `signoff run signoff/rbbgen_sky130.toml` (8 cores) | 2 min 31 s wall; 956 s user + 31 s system = 987 core-seconds, 33 % of its 3,000 | `/usr/bin/time -v`, commit 625d28b, 2026-12-25, no other load |
| `signoff run signoff/rbbgen_sg13g2.toml` (8 cores) | 1 min 57 s wall; 639 s user + 8 s system = 647 core-seconds, 22 % of its 3,000 | as above, run after the SKY130 run |
| Corner crossings study (not in CI) | SKY130 3,173 core-seconds (480 mismatch runs 1,379, pattern 600, pump 472), SG13G2 1,012, with -j 6 | `bash studies/corner_crossings.sh all -j 6`, commit 9109dfd, 2026-12-25 (run P) |

Before this change the SKY130 run took 518 core-seconds and the SG13G2 run 188 (commit ceb56bf,
Sign-off runs of both kits). The range rows, the sixth corner and the longer bench bring the
two to 1,634 core-seconds together.

| Whole CI with the range rows, `.ci/run` on a fresh clone, HOME empty | Wall time | Core-seconds | Share of 6,600 |
|---|---|---|---|
| tests (614 cases, 4 listed misses), both kits' GDS and both `signoff run`, each SIGNOFF OPEN with every fault caught | 13 min 54 s | 2,057 user + 84 system = 2,141 | 32 % |

Timed with `/usr/bin/time -v bash .ci/run` in a clone of commit c375dfe beside the project, with
HOME empty and CI=true, 2026-12-25, ended 14:01 UTC, no other load (run Q).

The project's tests alone took 567 s user + 45 s system = 612 core-seconds in the same clone
after its CI run (614 cases, 4 listed misses, 9 min 37 s wall, `/usr/bin/time -v bash
tests/run_all.sh`, HOME empty, 2026-12-25). That is 12 over the 600 that the plan gives the
tests. The two new pump tests take most of the rise: tests/test_pump_xmw2_half.sh builds,
extracts and runs the faulted SG13G2 pump at its five corners (108 core-seconds), and
tests/test_pump_start.sh runs six short copies of the bench (22 core-seconds after the change
below). The whole CI stays at 32 % of its 6,600. After this run the start test's six copies were
merged into one `signoff sim` call, which saved about 2 core-seconds; the larger older tests
(tests/test_layout_build.sh with 113 Magic runs, tests/test_offset_ramp.sh) are where the next
saving must come from.
tests/test_wellload_start.sh, added after that run with the wellload bench's own start
check, takes 9.5 core-seconds more (`/usr/bin/time`, 2026-12-25).

## Mended pump

The mended SKY130 rectifier (low-threshold switches, doc/pump.md, Forward bias: cause and mend)
settles every held run in 15 periods, so no SKY130 point runs the 80-period held run any more,
and pump_fwd and pump_iout hold at every corner. The seventh corner, fs_hot, adds one run of
every bench without a corner list, four runs of each range row's bench, and one re-run of the
capacitor fault, which now re-runs seven corners.

| Item | Measured | Run |
|---|---|---|
| `signoff run signoff/rbbgen_sky130.toml -j 2`, six corners | 7 min 28 s wall; 849 s user + 29 s system = 878 core-seconds, 29 % of its 3,000 | `time`, tree of commit 7f3933f, 2026-12-25, with other work on the machine |
| `signoff run signoff/rbbgen_sky130.toml -j 7`, with the seventh corner fs_hot | 2 min 50 s wall; 971 s user + 33 s system = 1,004 core-seconds, 33 % of its 3,000 | run R, `time`, tree of commit 1eff5e2, 2026-12-25, with other work on the machine |
| `signoff run signoff/rbbgen_sg13g2.toml -j 2` | 6 min 41 s wall; 642 s user + 8 s system = 650 core-seconds, 22 % of its 3,000 | run S, as above |
| Mend attempts study (not in CI) | 2,720 core-seconds for 8 attempts at 27 runs | `bash studies/pump_mend_attempts.sh -j 3`, script of 7f3933f (run T) |
| Cause study (not in CI) | 343 core-seconds | `JOBS=3 bash studies/pump_fwd_cause.sh f7d990b`, script of 5d98c8a (run U) |
| tests/test_hand_vs_sim.sh | 53.5 core-seconds | `time`, commit 9864202, 2026-12-25 |

| Whole CI with the mended pump, `.ci/run` on a fresh clone, HOME empty | Wall time | Core-seconds | Share of 6,600 |
|---|---|---|---|
| tests (648 cases, 4 listed misses), both kits' GDS and both `signoff run`, each SIGNOFF OPEN with every fault caught | 15 min 12 s | 2,374 user + 95 system = 2,469 | 37 % |

Timed with `/usr/bin/time -v bash .ci/run` in a clone of commit 306df0a beside the project, with
HOME empty and CI=true, 2026-12-25, with other work on the machine (run W).
