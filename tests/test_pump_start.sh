#!/usr/bin/env bash
# Pump bench start check
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

patch_file=tests/cases/pump_start_offset.patch
corner=tt
tolerance_mv=0.2
# case: start_off held_off (V) and the vnw_start_mv that the bench must print
plan="start_just_past_high 0.011 0 11
start_just_past_low -0.011 0 -11
start_just_inside 0.009 0 9
start_worst_later_run 0.004 -0.008 -8
start_worst_first_run -0.008 0.004 -8
start_worst_later_positive -0.004 0.008 8"
cases="pump_start_patch_applies $(echo "$plan" | awk '{print "pump_" $1}')"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
fail_all() {
    echo "# $1"
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}
is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

for tool in signoff patch python3; do
    command -v $tool > /dev/null || fail_all "$tool is not on PATH"
done
mkdir -p build/tests
work=$(mktemp -d "$root/build/tests/pump_start.XXXXXX") || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# plant the offsets in a copy of the bench, and point a copy of the configuration at it
mkdir -p "$work/benches"
cp benches/pump.sp "$work/benches/pump.sp"
if (cd "$work" && patch -p1 --fuzz=0 < "$root/$patch_file" > patch.log 2>&1) && ! grep -qiE 'fuzz|offset [0-9]' "$work/patch.log"; then
    verdict pump_start_patch_applies ok
else
    sed 's/^/#   /' "$work/patch.log"
    fail_all "the offsets did not apply to the bench"
fi
sed 's#^deck = "benches/pump.sp"$#deck = "'"$work"'/benches/pump.sp"#' signoff/rbbgen_sky130.toml > "$work/config.toml"
grep -q "^deck = \"$work/benches/pump.sp\"$" "$work/config.toml" || fail_all "the configuration copy does not name the copied bench"
point=$(python3 benches/corner_point.py signoff/rbbgen_sky130.toml $corner) || fail_all "no point for $corner"

# run every case at once, one core each, on the schematic
echo "# running $(echo "$plan" | wc -l) copies of the bench on the schematic at $corner"
while read -r name start held _; do
    signoff sim "$work/config.toml" pump --schematic --corner $corner --samples 0 $point \
        --at start_off=$start --at held_off=$held -j 1 --out "$work/$name" > "$work/$name.txt" 2>&1 &
done <<< "$plan"
wait

# each printed start error must match the planted one, with its sign
while read -r name start held want; do
    # read the run's own log, because signoff's figure line shows only the first 30 figures
    got=$(cat "$work/$name"/spec/pump/*/run.log 2>/dev/null | awk '$1 == "vnw_start_mv" && $2 == "=" { print $3 }')
    if [ "$(echo "$got" | grep -c .)" -eq 1 ] && is_num "$got" \
        && awk -v g="$got" -v w="$want" -v t="$tolerance_mv" 'BEGIN { d = g - w; exit !(d <= t && -d <= t) }'; then
        echo "# $name: vnw_start_mv = $got, planted $want"
        verdict pump_$name ok
    else
        echo "# $name: vnw_start_mv '$got', planted $want; see the log below"
        tail -3 "$work/$name.txt" | sed 's/^/#   /'
        verdict pump_$name no
    fi
done <<< "$plan"
exit $failed
