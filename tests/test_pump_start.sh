#!/usr/bin/env bash
# Pump bench start check
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

patch_file=tests/cases/pump_start_offset.patch
corner=tt
tolerance_mv=0.2
# case: plant index, and the vnw_start_mv that the bench must print (the patch sets the errors:
# 11, -11 and 9 mV in the start runs, then 4 and -8, -8 and 4, -4 and 8 mV in the start and the
# held runs)
plan="start_just_past_high 1 11
start_just_past_low 2 -11
start_just_inside 3 9
start_worst_later_run 4 -8
start_worst_first_run 5 -8
start_worst_later_positive 6 8"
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

# run every case in one call on the schematic, one core a run
echo "# running $(echo "$plan" | wc -l) copies of the bench on the schematic at $corner"
signoff sim "$work/config.toml" pump --schematic --corner $corner --samples 0 $point \
    --at plant=$(echo "$plan" | awk '{print $2}' | paste -sd,) -j 6 --out "$work/sim" > "$work/sim.txt" 2>&1

# each printed start error must match the planted one, with its sign; signoff's figure line shows
# only the first 30 figures, so the run's own log is read
while read -r name index want; do
    logs=$(ls "$work"/sim/spec/pump/${corner}_plant_${index}[._]*/run.log 2>/dev/null)
    got=""
    [ "$(echo "$logs" | grep -c .)" -eq 1 ] && got=$(awk '$1 == "vnw_start_mv" && $2 == "=" { print $3 }' "$logs")
    if [ "$(echo "$got" | grep -c .)" -eq 1 ] && is_num "$got" \
        && awk -v g="$got" -v w="$want" -v t="$tolerance_mv" 'BEGIN { d = g - w; exit !(d <= t && -d <= t) }'; then
        echo "# $name: vnw_start_mv = $got, planted $want"
        verdict pump_$name ok
    else
        echo "# $name: vnw_start_mv '$got', planted $want; see the log below"
        tail -3 "$work/sim.txt" | sed 's/^/#   /'
        verdict pump_$name no
    fi
done <<< "$plan"
exit $failed
