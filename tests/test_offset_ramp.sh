#!/usr/bin/env bash
# Offset search against a slow ramp
set -u
cd "$(dirname "$0")/.."
tol_mv=0.2
window_mv=1.0
step_mv=0.02
cases="offset_ramp_tt_sample1 offset_ramp_rejects_swapped_inputs offset_ramp_rejects_x2"

fail_all() {
    echo "# $1" >&2
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

# agree A B: |A - B| <= tol_mv, both numbers
agree() {
    is_num "$1" && is_num "$2" || return 1
    awk -v a="$1" -v b="$2" -v t="$tol_mv" 'BEGIN { d = a - b; if (d < 0) d = -d; exit (d <= t) ? 0 : 1 }'
}

for tool in signoff ngspice awk; do
    command -v $tool >/dev/null || fail_all "$tool is not on PATH"
done

# run the offset bench on two mismatch samples, keep sample 1
out=build/tests/offset_ramp.signoff
log=build/tests/offset_ramp.sim.txt
mkdir -p build/tests
echo "# offset bench, schematic, tt, samples 1 and 2"
signoff sim signoff/rbbgen_sky130.toml offset --schematic --corner tt --samples 2 --out "$out" > "$log" 2>&1
grep -q 'SIGNOFF ERROR' "$log" && fail_all "signoff sim: $(grep 'SIGNOFF ERROR' "$log")"
rundir=$out/spec/offset/tt_sample_1
for f in "$rundir/run.sp" "$rundir/cells.spice" "$rundir/run.log" "$out/spice/.spiceinit"; do
    [ -r "$f" ] || fail_all "$f is missing; see $log"
done
search=$(awk '$1 == "offset_mv" && $2 == "=" { print $3 }' "$rundir/run.log")
[ "$(echo "$search" | grep -c .)" -eq 1 ] && is_num "$search" || fail_all "offset_mv missing or unparsed in $rundir/run.log ('$search')"
echo "# binary search, sample 1: offset_mv = $search"

# ramp_deck DIR SENSE: the run's deck with a two-way ramp of INP - INN in place of its
# control block; SENSE swapped wires the comparator's inputs the other way round
ramp_deck() {
    local dir=$1 sense=$2
    rm -rf "$dir"; mkdir -p "$dir"
    cp "$rundir/cells.spice" "$dir/"; cp "$out/spice/.spiceinit" "$dir/"
    grep -qx 'VIP inp cm {vd/2}' "$rundir/run.sp" && grep -qx 'VIN cm inn {vd/2}' "$rundir/run.sp" \
        && grep -qx 'XC inp inn clk outp outn vdd vss rbb_comparator' "$rundir/run.sp" \
        && [ "$(grep -cx '.control' "$rundir/run.sp")" -eq 1 ] || return 1
    # ramp up and down over the window round the search result, one CLK period a step
    awk -v c="$search" -v w="$window_mv" -v s="$step_mv" -v sense="$sense" '
        BEGIN { n = int(2 * w / s + 0.5); lo = (c - w) / 1000; hi = (c + w) / 1000
                tu = 20e-9 + n * 100e-9; te = tu + n * 100e-9 }
        /^VIP inp cm/ { printf "VIP inp cm PWL(0 %.9g 20n %.9g %.9g %.9g %.9g %.9g)\n", lo/2, lo/2, tu, hi/2, te, lo/2; next }
        /^VIN cm inn/ { printf "VIN cm inn PWL(0 %.9g 20n %.9g %.9g %.9g %.9g %.9g)\n", lo/2, lo/2, tu, hi/2, te, lo/2; next }
        /^XC inp inn / { if (sense == "swapped") { print "XC inn inp clk outp outn vdd vss rbb_comparator"; next } }
        /^\.control$/ { skip = 1
            print "* two-way ramp written by tests/test_offset_ramp.sh"
            print ".control"
            print "set noaskquit"
            printf "tran 0.1n %.9g 0 0.5n\n", te + 20e-9
            print "wrdata ramp.txt v(inp) v(inn) v(clk) v(outp) v(outn)"
            print ".endc"
            next }
        /^\.endc$/ { skip = 0; next }
        !skip { print }' "$rundir/run.sp" > "$dir/ramp.sp"
}

# ramp_trip DIR: run the deck; the input at each rising CLK edge and the decision 60 ns later;
# the trip is the mean of the first change on the way up and on the way down
ramp_trip() {
    local dir=$1
    (cd "$dir" && ngspice -b ramp.sp > ramp.log 2>&1) || { echo "# ngspice failed; see $dir/ramp.log" >&2; return 1; }
    [ -s "$dir/ramp.txt" ] || { echo "# no ramp.txt in $dir" >&2; return 1; }
    awk -v n="$(awk -v w="$window_mv" -v s="$step_mv" 'BEGIN { print int(2 * w / s + 0.5) }')" '
        { t = $1; vd = $2 - $4; clk = $6; d = $8 - $10
          # rising edges of CLK at 20 ns + k x 100 ns: input at the edge, decision 60 ns later
          if (clk > 0.6 && prev < 0.6) { k++; vin[k] = vd; tdec[k] = t + 60e-9 }
          if (k > 0 && !(k in dec) && t >= tdec[k]) dec[k] = (d > 0) ? 1 : -1
          prev = clk }
        END {
          if (k < 2 * n) { print "short"; exit 1 }
          up = ""; dn = ""
          for (i = 2; i <= n; i++) if (up == "" && dec[i] != dec[i-1]) up = 500 * (vin[i] + vin[i-1])
          for (i = n + 2; i <= 2 * n; i++) if (dn == "" && dec[i] != dec[i-1]) dn = 500 * (vin[i] + vin[i-1])
          if (up == "" || dn == "") { print "none"; exit 1 }
          printf "%.4f %.4f %.4f\n", (up + dn) / 2, up, dn }' "$dir/ramp.txt"
}

echo "# ramp, $step_mv mV a clock over +-$window_mv mV round the search result, up and down"
ramp=missing
if ramp_deck build/tests/offset_ramp.same same && r=$(ramp_trip build/tests/offset_ramp.same); then
    ramp=$(echo "$r" | awk '{ print $1 }')
    echo "# ramp: trip $ramp mV (up $(echo "$r" | awk '{ print $2 }'), down $(echo "$r" | awk '{ print $3 }'))"
else
    echo "# ramp: no trip found ($r)"
fi
swapped=missing
if ramp_deck build/tests/offset_ramp.swapped swapped && r=$(ramp_trip build/tests/offset_ramp.swapped); then
    swapped=$(echo "$r" | awk '{ print $1 }')
fi
echo "# ramp with the inputs swapped: trip $swapped"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
agree "$ramp" "$search" && verdict offset_ramp_tt_sample1 ok || verdict offset_ramp_tt_sample1 no
agree "$swapped" "$search" && verdict offset_ramp_rejects_swapped_inputs no || verdict offset_ramp_rejects_swapped_inputs ok
x2=$(awk -v a="$search" 'BEGIN { printf "%.6g", 2 * a }')
agree "$ramp" "$x2" && verdict offset_ramp_rejects_x2 no || verdict offset_ramp_rejects_x2 ok
exit $failed
