#!/usr/bin/env bash
# tests/test_hand_vs_sim.sh: the pump's hand analysis against its schematic simulation at ss_cold.
# Runs the pump bench (signoff sim, schematic, VNW held at 1.5 VDD - 50 mV), reads iout_ua, and
# compares with it, |hand - sim| / sim <= 15 %:
#   hand_vs_sim_ss_cold              first model of pmos_gate (the premise: refill to VDD)
#   hand_vs_sim_refill_ss_cold       second model (the refill level), iout
#   hand_vs_sim_refill_vlow_ss_cold  second model's V_low against the simulated refill level, read
#                                    from a copy of the run's deck: the held run alone, with the
#                                    flying nodes sampled 0.1 ns before the edge that lifts them
# The same comparison must refuse a doubled and a sign-swapped hand figure (the self-checks).
# A missing tool, file or figure, or an unparsed one, is a FAIL, never a pass.
set -u
cd "$(dirname "$0")/.."
tol_pct=15
cases="hand_vs_sim_ss_cold hand_vs_sim_rejects_x2 hand_vs_sim_rejects_sign hand_vs_sim_refill_ss_cold hand_vs_sim_refill_vlow_ss_cold"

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
pct() { awk -v h="$1" -v s="$2" 'BEGIN { printf "%+.1f", 100 * (h - s) / s }'; }

command -v signoff >/dev/null || fail_all "signoff is not on PATH"
command -v tclsh >/dev/null || fail_all "tclsh is not on PATH"

# ---- simulation: one run, schematic, ss_cold (about 20 s), in a folder of its own ----
out=build/tests/hand_vs_sim.signoff
simlog=build/tests/hand_vs_sim.sim.txt
mkdir -p build/tests
signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner ss_cold --out "$out" > "$simlog" 2>&1
simrc=$?
# signoff sim exits 1 when a row of the bench misses; the figure is still printed then.
# Its figure line: "pump ss_cold: ..., iout_ua=11.645, ...".
grep -q 'SIGNOFF ERROR' "$simlog" && fail_all "signoff sim: $(grep 'SIGNOFF ERROR' "$simlog")"
line=$(grep -E '^pump ss_cold:' "$simlog")
[ "$(grep -cE '^pump ss_cold:' "$simlog")" -eq 1 ] || fail_all "signoff sim (exit $simrc) printed no single 'pump ss_cold:' line; see $simlog"
sim=$(echo "$line" | grep -oE '(^|[ ,:])iout_ua ?= ?[^, ]+' | sed -E 's/.*iout_ua ?= ?//')
[ "$(echo "$sim" | grep -c .)" -eq 1 ] && is_num "$sim" || fail_all "signoff sim: iout_ua missing or unparsed ('$sim'); see $simlog"

# ---- hand analysis: pmos_gate at ss_cold, both models ----
handout=$(tclsh analysis/pump_sizing.tcl sky130 2>&1) || fail_all "analysis/pump_sizing.tcl failed: $(echo "$handout" | tail -1)"
hand_fig() {
    local v
    v=$(echo "$handout" | sed -n "s/^$1 = //p")
    [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" || { echo "# pump_sizing: $1 missing or unparsed ('$v')" >&2; return 1; }
    echo "$v"
}
hand=$(hand_fig iout_ua_pmos_gate_ss_cold) || fail_all "no first-model figure"
hand2=$(hand_fig iout_ua_pmos_gate_refill_ss_cold) || hand2=missing
vlow2=$(hand_fig v_low_mv_pmos_gate_refill_ss_cold) || vlow2=missing

# ---- the simulated refill level: a copy of the run's deck, held run only ----
# v_low_sim: mean of FA 0.1 ns before PHA rises (3 us) and FB 0.1 ns before PHB rises (2.95 us),
# both at the end of their refill; the copy's own iout must match the run's within 0.5 %.
vlow_sim=missing
rundir=$out/spec/pump/ss_cold
copy=build/tests/hand_vs_sim.refill
copy_read() {
    local f
    for f in "$rundir/run.sp" "$rundir/cells.spice" "$out/spice/.spiceinit"; do
        [ -r "$f" ] || { echo "# refill level: $f missing" >&2; return 1; }
    done
    command -v ngspice >/dev/null || { echo "# refill level: ngspice is not on PATH" >&2; return 1; }
    rm -rf "$copy"; mkdir -p "$copy"
    cp "$rundir/cells.spice" "$copy/"; cp "$out/spice/.spiceinit" "$copy/.spiceinit"
    grep -qx '.param rhold=1e12' "$rundir/run.sp" && [ "$(grep -cx '.control' "$rundir/run.sp")" -eq 1 ] \
        || { echo "# refill level: the run deck has no single .control block or no '.param rhold=1e12'" >&2; return 1; }
    awk '/^\.control$/ { skip = 1
            print "* copy of the run deck by tests/test_hand_vs_sim.sh: the held run with the refill measures"
            print ".control"
            print "set noaskquit"
            print "tran 0.2n 3u"
            print "meas tran iout_a avg i(vm) from=2u to=3u"
            print "meas tran va_low find v(xp.fa) at=2.9999u"
            print "meas tran vb_low find v(xp.fb) at=2.9499u"
            print "meas tran va_stop find v(xp.fa) at=2.9499u"
            print "meas tran vb_stop find v(xp.fb) at=2.9999u"
            print "let w = time ge 2u"
            print "let gap_max = vecmax(abs(v(xp.fa)-v(xp.fb))*w)"
            print "print gap_max"
            print ".endc"
            next }
         /^\.endc$/ { skip = 0; next }
         !skip { print }' "$rundir/run.sp" | sed 's/^\.param rhold=1e12$/.param rhold=1/' > "$copy/held.sp"
    (cd "$copy" && ngspice -b held.sp > held.log 2>&1) || { echo "# refill level: ngspice failed; see $copy/held.log" >&2; return 1; }
    local n v
    for n in iout_a va_low vb_low va_stop vb_stop gap_max; do
        v=$(awk -v n="$n" '$1 == n && $2 == "=" { print $3 }' "$copy/held.log")
        [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" || { echo "# refill level: $n missing or unparsed ('$v'); see $copy/held.log" >&2; return 1; }
        eval "c_$n=$v"
    done
    awk -v a="$c_iout_a" -v s="$sim" 'BEGIN { d = (1e6 * a - s) / s; if (d < 0) d = -d; exit (d <= 0.005) ? 0 : 1 }' \
        || { echo "# refill level: the copy's iout $c_iout_a A is not the run's $sim uA" >&2; return 1; }
    vlow_sim=$(awk -v a="$c_va_low" -v b="$c_vb_low" 'BEGIN { printf "%.1f", 500 * (a + b) }')
    echo "# simulated levels at ss_cold (copy of the run deck): FA/FB refill end $c_va_low/$c_vb_low V, transfer end $c_va_stop/$c_vb_stop V, max |FA - FB| from 2 us $c_gap_max V"
}
copy_read || vlow_sim=missing

echo "# ss_cold iout_ua: sim $sim (signoff sim exit $simrc); first model $hand ($(pct "$hand" "$sim") %), second model $hand2 ($(is_num "$hand2" && pct "$hand2" "$sim") %); limit +-$tol_pct %"
echo "# ss_cold v_low_mv: second model $vlow2, sim $vlow_sim ($(is_num "$vlow2" && is_num "$vlow_sim" && pct "$vlow2" "$vlow_sim") %); limit +-$tol_pct %"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
within "$hand" "$sim" && verdict hand_vs_sim_ss_cold ok || verdict hand_vs_sim_ss_cold no
x2=$(awk -v h="$hand" 'BEGIN { printf "%.6g", 2 * h }')
within "$x2" "$sim" && verdict hand_vs_sim_rejects_x2 no || verdict hand_vs_sim_rejects_x2 ok
neg=$(awk -v h="$hand" 'BEGIN { printf "%.6g", -h }')
within "$neg" "$sim" && verdict hand_vs_sim_rejects_sign no || verdict hand_vs_sim_rejects_sign ok
within "$hand2" "$sim" && verdict hand_vs_sim_refill_ss_cold ok || verdict hand_vs_sim_refill_ss_cold no
within "$vlow2" "$vlow_sim" && verdict hand_vs_sim_refill_vlow_ss_cold ok || verdict hand_vs_sim_refill_vlow_ss_cold no
exit $failed
