#!/usr/bin/env bash
# The project's own tests
set -u
cd "$(dirname "$0")/.."
tclsh_bin=$(command -v tclsh) || { echo "FAIL run_all: tclsh missing"; echo "0 passed, 1 failed"; exit 1; }

tests=(
  "tclsh tests/test_pump_sizing.tcl"
  "bash tests/test_hand_vs_sim.sh"
  "bash tests/test_pump_windows.sh"
  "bash tests/test_pump_start.sh"
  "bash tests/test_pump_xmw2_half.sh"
  "bash tests/test_wellload_start.sh"
  "bash tests/test_layout_build.sh"
  "bash tests/test_faults_apply.sh"
  "bash tests/test_divider_hand.sh"
  "bash tests/test_offset_ramp.sh"
  "bash tests/test_comparator_benches.sh"
  "bash tests/test_leakage_post.sh"
  "bash tests/test_reduce_well.sh"
  "bash tests/test_array_benches.sh"
  "bash tests/test_layout_invariants.sh"
  "bash tests/test_add_extblock.sh"
  "bash tests/test_sg13g2_rules.sh"
  "bash tests/test_corner_crossings.sh"
)
misses=$(grep -v '^#' tests/misses 2>/dev/null | awk 'NF{print $1}')

# A script that dies without printing any case counts as one failed case, never as a pass.
pass=0; fail=0; listed=0
mkdir -p build/tests
for t in "${tests[@]}"; do
  log=build/tests/$(echo "$t" | awk '{print $2}' | tr '/.' '__').out
  echo "== $t"
  $t > "$log" 2>&1; rc=$?
  grep -E '^(PASS|FAIL) ' "$log" || true
  ncase=$(grep -cE '^(PASS|FAIL) ' "$log")
  if [ "$ncase" -eq 0 ]; then
    echo "FAIL $t: printed no case (exit $rc); last lines:"; tail -5 "$log"
    fail=$((fail+1)); continue
  fi
  while read -r verdict name _; do
    if [ "$verdict" = PASS ]; then
      pass=$((pass+1))
      if echo "$misses" | grep -qx "$name"; then echo "note: listed miss $name now passes; take it off tests/misses"; fi
    elif echo "$misses" | grep -qx "$name"; then
      listed=$((listed+1)); echo "listed miss: $name"
    else
      fail=$((fail+1))
    fi
  done < <(grep -E '^(PASS|FAIL) ' "$log")
  # a script that fails without a FAIL line (a crash after its cases) is a failure too
  if [ $rc -ne 0 ] && ! grep -q '^FAIL ' "$log"; then
    echo "FAIL $t: exit $rc after its cases"; fail=$((fail+1))
  fi
done
echo "$pass passed, $fail failed, $listed listed misses"
[ $fail -eq 0 ]
