#!/usr/bin/env bash
# tests/test_hand_vs_sim.sh: the pump's hand analysis against its schematic simulation at ss_cold.
# Runs the pump bench (signoff sim, schematic, VNW held at 1.5 VDD - 50 mV), reads iout_ua, and
# compares the hand figure of the baseline (pmos_gate, analysis/pump_sizing.tcl) with it:
# PASS hand_vs_sim_ss_cold when |hand - sim| / sim <= 15 %. The same comparison must refuse a
# doubled and a sign-swapped hand figure. Both are the pump's own current into the held VNW.
# A missing tool, a missing or unparsed figure is a FAIL of every case, never a pass.
set -u
cd "$(dirname "$0")/.."
tol_pct=15
cases="hand_vs_sim_ss_cold hand_vs_sim_rejects_x2 hand_vs_sim_rejects_sign"

fail_all() {
    echo "# $1" >&2
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

# A plain finite decimal.
is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

# within HAND SIM: 0 when |HAND - SIM| / SIM <= tol_pct %; 1 otherwise, and for a SIM that is
# not positive or either figure not a number.
within() {
    is_num "$1" && is_num "$2" || return 1
    awk -v h="$1" -v s="$2" -v t="$tol_pct" 'BEGIN {
        if (s <= 0) exit 1
        d = (h - s) / s; if (d < 0) d = -d
        exit (100 * d <= t) ? 0 : 1 }'
}

command -v signoff >/dev/null || fail_all "signoff is not on PATH"
command -v tclsh >/dev/null || fail_all "tclsh is not on PATH"

# ---- simulation: one run, schematic, ss_cold (about 16 s) ----
simlog=build/tests/hand_vs_sim.sim.txt
mkdir -p build/tests
signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner ss_cold > "$simlog" 2>&1
simrc=$?
# signoff sim exits 1 when a row of the bench misses; the figure is still printed then.
# Its figure line: "pump ss_cold: ..., iout_ua=9.15, ..." (the run's log has "iout_ua = 9.15").
grep -q 'SIGNOFF ERROR' "$simlog" && fail_all "signoff sim: $(grep 'SIGNOFF ERROR' "$simlog")"
line=$(grep -E '^pump ss_cold:' "$simlog")
[ "$(grep -cE '^pump ss_cold:' "$simlog")" -eq 1 ] || fail_all "signoff sim (exit $simrc) printed no single 'pump ss_cold:' line; see $simlog"
sim=$(echo "$line" | grep -oE '(^|[ ,:])iout_ua ?= ?[^, ]+' | sed -E 's/.*iout_ua ?= ?//')
[ "$(echo "$sim" | grep -c .)" -eq 1 ] && is_num "$sim" || fail_all "signoff sim: iout_ua missing or unparsed ('$sim'); see $simlog"

# ---- hand analysis: the baseline at ss_cold ----
handout=$(tclsh analysis/pump_sizing.tcl 2>&1) || fail_all "analysis/pump_sizing.tcl failed: $(echo "$handout" | tail -1)"
hand=$(echo "$handout" | sed -n 's/^iout_ua_pmos_gate_ss_cold = //p')
[ "$(echo "$hand" | grep -c .)" -eq 1 ] && is_num "$hand" || fail_all "pump_sizing: iout_ua_pmos_gate_ss_cold missing or unparsed ('$hand')"

diff_pct=$(awk -v h="$hand" -v s="$sim" 'BEGIN { printf "%.1f", 100 * (h - s) / s }')
echo "# ss_cold iout_ua: hand $hand, sim $sim (signoff sim exit $simrc), hand - sim = $diff_pct % of sim, limit +-$tol_pct %"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
within "$hand" "$sim" && verdict hand_vs_sim_ss_cold ok || verdict hand_vs_sim_ss_cold no
x2=$(awk -v h="$hand" 'BEGIN { printf "%.6g", 2 * h }')
within "$x2" "$sim" && verdict hand_vs_sim_rejects_x2 no || verdict hand_vs_sim_rejects_x2 ok
neg=$(awk -v h="$hand" 'BEGIN { printf "%.6g", -h }')
within "$neg" "$sim" && verdict hand_vs_sim_rejects_sign no || verdict hand_vs_sim_rejects_sign ok
exit $failed
