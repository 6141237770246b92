# Compute budget: measured cost

The architecture's Compute budget gives all of CI 12,000 core-seconds, so that a 2-core machine
finishes within 120 minutes. This table holds what each deck and the whole CI cost when measured;
rows are added as blocks land (the top block's row is `design:budget:top_block` on
signoff/pending).

| Item | Measured | Run |
|---|---|---|
| Extracted rbb_pump at tt, one core per simulated us | 2.2 to 2.4 s (73.3 and 78.9 s of one core for the bench's 33 us: 30 us open loop and 3 us held) | `ngspice -b run.sp` in the run folder of the tt corner, twice, with signoff's `.spiceinit` (one thread), commit c6a0e50 (extracted netlist of `signoff run -j 6`), 2026-12-25, 8-core machine with about 4 cores busy with other runs |
| Pump runs in one CI | 12: 5 on the extracted pump (spec, one a corner), 5 more for the fault pump_cap_halved (signoff reruns pump_iout at each corner on the faulted copy), 2 on the schematic at ss_cold (tests/test_hand_vs_sim.sh: the bench, and a copy of its held run) | configuration of commit c0981bf |
| The spec check (5 extracted pump runs) | 100 s wall | `.ci/run` below |
| The fault check (rebuild, extraction, 5 pump runs) | 103 s wall | `.ci/run` below |
| Project tests (tests/run_all.sh: 147 cases and 2 listed misses) | 111 core-seconds: test_layout_build.sh 85.1 (78.9 user + 6.2 system, 85.4 s wall), test_hand_vs_sim.sh 25.4, test_pump_sizing.tcl 0.25 | `/usr/bin/time` on each script in the clone of commit c0981bf, 2026-12-25, no other load |
| Whole CI, `.ci/run` on a fresh clone, HOME empty | 4 min 59 s wall on 8 cores; 966 s user + 19 s system = 985 core-seconds | `/usr/bin/time -v bash .ci/run` in /work/ci-test, a clone of commit c0981bf beside the project, 2026-12-25 00:30 UTC, no other load |
| Share of the budget | 985 of 12,000 core-seconds (8 %); on 2 cores about 8 to 9 minutes of the 120 | the line above |

Wire resistance ("rc" extraction) was measured once and is not used: about five times the time
of capacitance alone at ss_cold for a change under 1 % in the pump's figures (doc/pump.md,
Extracted figures).
