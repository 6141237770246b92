#!/usr/bin/env bash
# Pump bench packet windows
set -u
cd "$(dirname "$0")/.."

# Each window must hold one whole transfer: its charge within charge_tol_pct of half the
# period's charge (iout x tper / 2), and the pump current at its edges within edge_tol_pct of
# the peak.
charge_tol_pct=5
edge_tol_pct=5
tper_ns=200
corner=tt
work=build/tests/pump_windows
cases="pump_windows_judge_nominal pump_windows_judge_charge_a_high pump_windows_judge_charge_b_high
pump_windows_judge_charge_a_low pump_windows_judge_charge_b_low pump_windows_judge_edge
pump_windows_judge_just_inside pump_windows_judge_missing pump_windows_judge_garbled
pump_windows_tper_${tper_ns}n pump_windows_old_rejected"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }

fail_all() {
    echo "# $1" >&2
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

# Read one figure from a "pump CORNER: name=value, ..." line
figure() {
    local v
    v=$(echo "$1" | grep -oE "(^|[ ,:])$2=[^, ]+" | sed -E "s/.*$2=//")
    [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" || return 1
    echo "$v"
}

# Judge one figure line at a clock period in ns; 0 when both windows hold one transfer
judge() {
    local line=$1 period=$2 ia ib iout edge
    ia=$(figure "$line" ia_c) && ib=$(figure "$line" ib_c) && iout=$(figure "$line" iout_ua) \
        && edge=$(figure "$line" window_edge_pct) || { echo "# judge: a figure is missing or unparsed" >&2; return 1; }
    awk -v a="$ia" -v b="$ib" -v i="$iout" -v e="$edge" -v t="$period" \
        -v ct="$charge_tol_pct" -v et="$edge_tol_pct" 'BEGIN {
        half = i * 1e-6 * t * 1e-9 / 2
        if (half <= 0) { print "# judge: no pump current"; exit 1 }
        da = 100 * (a - half) / half; db = 100 * (b - half) / half
        printf "# windows: A %+.1f %%, B %+.1f %% of iout x tper / 2; edge current %.2f %% of peak\n", da, db, e
        if (da < 0) da = -da; if (db < 0) db = -db
        exit (da <= ct && db <= ct && e >= 0 && e <= et) ? 0 : 1 }'
}

# Check the judge on made-up lines
echo "# judge on made-up lines, tper $tper_ns ns"
line_with() {
    local ia=$1 ib=$2 edge=$3
    echo "pump tt: ia_c=$ia, ib_c=$ib, iout_ua=10, window_edge_pct=$edge, packet_mv=5"
}
judge "$(line_with 1e-12 1e-12 1)" $tper_ns && verdict pump_windows_judge_nominal ok || verdict pump_windows_judge_nominal no
judge "$(line_with 1.051e-12 1e-12 1)" $tper_ns && verdict pump_windows_judge_charge_a_high no || verdict pump_windows_judge_charge_a_high ok
judge "$(line_with 1e-12 1.051e-12 1)" $tper_ns && verdict pump_windows_judge_charge_b_high no || verdict pump_windows_judge_charge_b_high ok
judge "$(line_with 0.949e-12 1e-12 1)" $tper_ns && verdict pump_windows_judge_charge_a_low no || verdict pump_windows_judge_charge_a_low ok
judge "$(line_with 1e-12 0.949e-12 1)" $tper_ns && verdict pump_windows_judge_charge_b_low no || verdict pump_windows_judge_charge_b_low ok
judge "$(line_with 1e-12 1e-12 5.1)" $tper_ns && verdict pump_windows_judge_edge no || verdict pump_windows_judge_edge ok
judge "$(line_with 1.049e-12 0.951e-12 4.9)" $tper_ns && verdict pump_windows_judge_just_inside ok || verdict pump_windows_judge_just_inside no
judge "pump tt: ia_c=1e-12, iout_ua=10, window_edge_pct=1" $tper_ns && verdict pump_windows_judge_missing no || verdict pump_windows_judge_missing ok
judge "$(line_with 1e-12 1e-12x 1)" $tper_ns && verdict pump_windows_judge_garbled no || verdict pump_windows_judge_garbled ok

command -v signoff >/dev/null || fail_all "signoff is not on PATH"
mkdir -p "$work"

# Run the bench at one period on the schematic; prints the figure line or fails
run_bench() {
    local config=$1 name=$2 log="$work/$2.txt" rc line point
    rm -rf "$work/$name"
    # the corner's own point, so that the range rows add no sweep
    point=$(python3 benches/corner_point.py "$config" $corner) || return 1
    signoff sim "$config" pump --schematic --corner $corner --samples 0 --at tper=${tper_ns}n $point --out "$work/$name" > "$log" 2>&1
    rc=$?
    grep -q 'SIGNOFF ERROR' "$log" && { echo "# $name: $(grep 'SIGNOFF ERROR' "$log")" >&2; return 1; }
    line=$(grep -E "^pump $corner" "$log")
    [ "$(echo "$line" | grep -c .)" -eq 1 ] || { echo "# $name: no single figure line (signoff sim exit $rc); see $log" >&2; return 1; }
    echo "$line"
}

# Judge the bench's own windows at the other period
echo "# bench at tper = $tper_ns ns, schematic, $corner"
if line=$(run_bench signoff/rbbgen_sky130.toml bench) && judge "$line" $tper_ns; then
    verdict pump_windows_tper_${tper_ns}n ok
else
    verdict pump_windows_tper_${tper_ns}n no
fi

# Apply the old fixed windows to a copy, which the judge must refuse
echo "# copy with the old windows (2 us to 2.05 us to 2.1 us) at tper = $tper_ns ns"
copy_ok=1
sed -E 's/^(meas tran ia_c integ i\(vm\)) from=\S+ to=\S+$/\1 from=2u to=2.05u/
        s/^(meas tran ib_c integ i\(vm\)) from=\S+ to=\S+$/\1 from=2.05u to=2.1u/
        s/^(let window = )\(time ge \S+\)\*\(time le \S+\)$/\1(time ge 2u)*(time le 2.1u)/
        s/^(meas tran window_edge_1 find i\(vm\)) at=\S+$/\1 at=2u/
        s/^(meas tran window_edge_2 find i\(vm\)) at=\S+$/\1 at=2.05u/
        s/^(meas tran window_edge_3 find i\(vm\)) at=\S+$/\1 at=2.1u/' benches/pump.sp > "$work/pump_old.sp"
[ "$(diff benches/pump.sp "$work/pump_old.sp" | grep -c '^>')" -eq 6 ] || { echo "# the old windows did not apply to all six measures" >&2; copy_ok=0; }
sed 's#^deck = "benches/pump.sp"$#deck = "'"$work"'/pump_old.sp"#' signoff/rbbgen_sky130.toml > "$work/rbbgen_sky130.toml"
grep -q "^deck = \"$work/pump_old.sp\"$" "$work/rbbgen_sky130.toml" || { echo "# the configuration copy does not name the copied deck" >&2; copy_ok=0; }
if [ $copy_ok -eq 1 ] && line=$(run_bench "$work/rbbgen_sky130.toml" old) && figure "$line" ia_c >/dev/null; then
    judge "$line" $tper_ns && verdict pump_windows_old_rejected no || verdict pump_windows_old_rejected ok
else
    verdict pump_windows_old_rejected no
fi

exit $failed
