# Tests

`bash tests/run_all.sh` runs every test script below and prints one line a case, `PASS name` or
`FAIL name`, then the counts. A case named in `tests/misses` is a listed miss: it is still run
and printed, and it does not fail the run. A script that exits without printing any case counts
as one failed case.

Inputs that the project writes itself lie in `tests/cases/`, one folder a test. Inputs taken
from elsewhere go in `tests/fixtures/`, which is left out while there are none. The planted faults
that `signoff run` applies lie in `tests/faults/`.
`tests/start_check.sh` holds the steps that the two start checks share (copy and patch a
bench, run its planted copies in one `signoff sim` call, read each run's vnw_start_mv); each of
`test_pump_start.sh` and `test_wellload_start.sh` gives it the bench, the patch, the tolerance and
its cases.

| Script | What it covers | Inputs |
|---|---|---|
| `test_pump_sizing.tcl` | the pump's hand analysis (`analysis/pump_sizing.tcl`): each limit, both orders of a worst, garbled tables | written by the script |
| `test_hand_vs_sim.sh` | the hand analysis against the schematic pump at ss_cold, both kits | `signoff sim` runs and copies of their decks |
| `test_pump_windows.sh` | the pump bench's packet windows at two clock periods | `signoff sim` runs, made-up figure lines |
| `test_pump_start.sh` | the pump bench's start check (vnw_start_mv): planted start errors just past and inside 10 mV, both signs, the worst in a first and in a later run | `signoff sim` runs of a copy of the bench with the deliberate test bug `tests/cases/pump_start_offset.patch` |
| `test_pump_xmw2_half.sh` | the pump bench prints every figure at every SG13G2 corner with the well switch XMW2 halved, and which rows fail | a copy of the tree with the deliberate test bug `tests/cases/rectifier_xmw2_half_sg13g2.patch`, built and extracted |
| `test_wellload_start.sh` | the wellload bench's start check (vnw_start_mv): the larger of two planted well errors in either order, and errors just past and inside 10 mV | `signoff sim` runs of a copy of the bench with the deliberate test bug `tests/cases/wellload_start_offset.patch` |
| `test_layout_build.sh` | the layout build's own input checks, both kits | copies of the tree with one edit each |
| `test_faults_apply.sh` | each patch in `tests/faults/` applies exactly to the product | `tests/faults/` |
| `test_divider_hand.sh` | the divider taps by hand against the divider bench | the schematic, `signoff sim` runs and edited copies |
| `test_offset_ramp.sh` | the offset search against a slow input ramp | `signoff sim` runs and edited decks |
| `test_comparator_benches.sh` | the guards of the offset and decision benches | `signoff sim` runs and edited decks |
| `test_leakage_post.sh` | the leakage bench's post-processor (`benches/leakage_post.py`) | `tests/cases/leakage/` and edited copies |
| `test_reduce_well.sh` | the well-load reduction (`analysis/reduce_well.py`) | `tests/cases/reduce_well/` and edited copies |
| `test_array_benches.sh` | the guards of the array's pattern and leakage benches, and the leakage cut by hand | `signoff sim` runs and a stuck copy of the array |
| `test_layout_invariants.sh` | the layout invariant check (`checks/check_layout.py`), both kits | layouts drawn by `invariant_cases.py`, copies of the built rectifiers with the deliberate test bugs of `invariant_plants.py`, and the built GDS |
| `test_add_extblock.sh` | the EXTBlock fix-up (`layout/add_extblock.py`) | layouts drawn by `extblock_cases.py` |
| `test_sg13g2_rules.sh` | the SG13G2 rule script (`checks/check_sg13g2_rules.py`) | layouts drawn by `sg13g2_rule_cases.py`, deliberate test bugs in `tests/cases/sg13g2_rules/`, and the built GDS |
| `test_corner_crossings.sh` | the crossings study's reader (`studies/corner_crossings_table.py`): a missing, doubled or garbled point, run or row fails | captured `signoff sim` calls in `tests/cases/corner_crossings/` and edited copies |
