#!/usr/bin/env bash
# Divider taps by hand against the simulation
set -u
cd "$(dirname "$0")/.."
tol_pct=0.1
cases="divider_hand_tapn_tt divider_hand_tapd_tt divider_hand_rejects_tap4 divider_hand_rejects_swapped_taps divider_hand_parse_rejects_garbled divider_lag_clean_tt divider_lag_sees_vnw_leg_off divider_lag_sees_vdd_leg_off"

fail_all() {
    echo "# $1" >&2
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

# within HAND SIM: |HAND - SIM| / SIM <= tol_pct %, both numbers, SIM positive
within() {
    is_num "$1" && is_num "$2" || return 1
    awk -v h="$1" -v s="$2" -v t="$tol_pct" 'BEGIN { if (s <= 0) exit 1; d = (h - s) / s; if (d < 0) d = -d; exit (100 * d <= t) ? 0 : 1 }'
}

# fraction FILE PREFIX TOP TAP: the tap's fraction of TOP, walking the chain of the resistors
# whose names start with PREFIX from VSS, each unit weighted by its L (units of one width);
# prints nothing on a broken chain
fraction() {
    awk -v pre="$2" -v top="$3" -v tap="$4" '
        index(toupper($1), pre) == 1 && NF >= 5 {
            l = ""; for (i = 5; i <= NF; i++) if (toupper($i) ~ /^L=/) l = substr($i, 3)
            if ($2 == $3 || l == "" || l + 0 <= 0) next
            a[$2] = a[$2] " " NR; a[$3] = a[$3] " " NR; p[NR] = $2; q[NR] = $3; len[NR] = l }
        END {
            node = "VSS"; sum = 0; at = -1; used[""] = 1
            for (step = 0; step < 100 && node != top; step++) {
                n = split(a[node], ids, " "); next_id = ""
                for (j = 1; j <= n; j++) if (!(ids[j] in used)) { next_id = ids[j]; break }
                if (next_id == "") exit 1
                used[next_id] = 1; sum += len[next_id]
                node = (p[next_id] == node) ? q[next_id] : p[next_id]
                if (node == tap) at = sum }
            if (node != top || at < 0) exit 1
            printf "%.9f\n", at / sum }' "$1"
}

for tool in signoff ngspice awk; do
    command -v $tool >/dev/null || fail_all "$tool is not on PATH"
done
schem=cells/sky130/rbb_divider.spice
[ -r "$schem" ] || fail_all "$schem is missing"

# hand: unit counts of the schematic
echo "# hand: the taps' fractions from the units of $schem"
a_hand=$(fraction "$schem" XRN VNW TAPN)
b_hand=$(fraction "$schem" XRD VDD TAPD)
mkdir -p build/tests
is_num "$a_hand" && is_num "$b_hand" || fail_all "the resistor chains of $schem do not parse ('$a_hand', '$b_hand')"
echo "# hand: a = TAPN/VNW = $a_hand, b = TAPD/VDD = $b_hand"

# simulation: the divider bench at tt, schematic
vdd=$(awk '/^\[\[corner\]\]/ { c = "" } /^name *= *"tt"/ { c = "tt" } c == "tt" && /^vdd *=/ { print $3 }' signoff/rbbgen_sky130.limits.toml)
is_num "$vdd" || fail_all "no vdd for corner tt in the limits file ('$vdd')"
log=build/tests/divider_hand.sim.txt
mkdir -p build/tests
echo "# simulation: divider bench, schematic, tt (VDD $vdd V, VNW 1.5 VDD)"
signoff sim signoff/rbbgen_sky130.toml divider --schematic --corner tt --out build/tests/divider_hand.signoff > "$log" 2>&1
grep -q 'SIGNOFF ERROR' "$log" && fail_all "signoff sim: $(grep 'SIGNOFF ERROR' "$log")"
line=$(grep -E '^divider tt:' "$log")
[ "$(echo "$line" | grep -c .)" -eq 1 ] || fail_all "no single 'divider tt:' line; see $log"
fig() { echo "$line" | grep -oE "(^|[ ,:])$1=[^, ]+" | sed -E "s/.*$1=//"; }
tapn=$(fig tapn_mv); tapd=$(fig tapd_mv)
is_num "$tapn" && is_num "$tapd" || fail_all "tapn_mv or tapd_mv missing or unparsed ('$tapn', '$tapd'); see $log"
a_sim=$(awk -v t="$tapn" -v v="$vdd" 'BEGIN { printf "%.9f", t / (1500 * v) }')
b_sim=$(awk -v t="$tapd" -v v="$vdd" 'BEGIN { printf "%.9f", t / (1000 * v) }')
echo "# simulation: a = $a_sim, b = $b_sim; limit +-$tol_pct %"

# a tap one unit lower, and a garbled schematic, which the hand calculation must refuse
sed -E 's/^(XRN4 N3) N4 /\1 TAPN /; s/^(XRN5) N4 TAPN /\1 TAPN NT /; s/^(XRN6) TAPN /\1 NT /' "$schem" > build/tests/divider_tap4.spice
a_tap4=$(fraction build/tests/divider_tap4.spice XRN VNW TAPN)
sed -E 's/^(XRN7 N6) N7 /\1 N7X /' "$schem" > build/tests/divider_garbled.spice
garbled=$(fraction build/tests/divider_garbled.spice XRN VNW TAPN)
echo "# tap moved down one unit: a = ${a_tap4:-none}; chain broken: a = ${garbled:-none}"

# the lag measures on copies of the run with one bottom leg's compensation changed
rundir=build/tests/divider_hand.signoff/spec/divider/tt
lag_copy() {
    local d=build/tests/divider_lag.$1
    rm -rf "$d"; mkdir -p "$d"
    cp "$rundir/run.sp" build/tests/divider_hand.signoff/spice/.spiceinit "$d/" 2>/dev/null || return 1
    sed -E "$2" "$rundir/cells.spice" > "$d/cells.spice"
    cmp -s "$d/cells.spice" "$rundir/cells.spice" && return 1
    (cd "$d" && ngspice -b run.sp > run.log 2>&1) || return 1
    awk -v n="$3" '$1 == n && $2 == "=" { print $3 }' "$d/run.log"
}
lag_n=$(fig tap_lag_ns); lag_d=$(fig tapd_lag_ns)
lag_n_off=$(lag_copy vnwleg 's/^(XCNB .* m=)6( |$)/\110\2/I' tap_lag_ns)
lag_d_off=$(lag_copy vddleg 's/^(XCDB .* m=)2( |$)/\18\2/I' tapd_lag_ns)
echo "# lags at tt: VNW tap $lag_n ns, VDD tap $lag_d ns; XCNB 10 units: ${lag_n_off:-none}; XCDB 8 units: ${lag_d_off:-none}"
over50() { is_num "$1" && awk -v v="$1" 'BEGIN { exit (v > 50) ? 0 : 1 }'; }

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
within "$a_hand" "$a_sim" && verdict divider_hand_tapn_tt ok || verdict divider_hand_tapn_tt no
within "$b_hand" "$b_sim" && verdict divider_hand_tapd_tt ok || verdict divider_hand_tapd_tt no
is_num "$a_tap4" && ! within "$a_tap4" "$a_sim" && verdict divider_hand_rejects_tap4 ok || verdict divider_hand_rejects_tap4 no
within "$a_hand" "$b_sim" && verdict divider_hand_rejects_swapped_taps no || verdict divider_hand_rejects_swapped_taps ok
[ -z "$garbled" ] && verdict divider_hand_parse_rejects_garbled ok || verdict divider_hand_parse_rejects_garbled no
is_num "$lag_n" && is_num "$lag_d" && ! over50 "$lag_n" && ! over50 "$lag_d" && verdict divider_lag_clean_tt ok || verdict divider_lag_clean_tt no
over50 "$lag_n_off" && verdict divider_lag_sees_vnw_leg_off ok || verdict divider_lag_sees_vnw_leg_off no
over50 "$lag_d_off" && verdict divider_lag_sees_vdd_leg_off ok || verdict divider_lag_sees_vdd_leg_off no
exit $failed
