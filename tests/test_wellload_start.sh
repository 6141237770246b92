#!/usr/bin/env bash
# Wellload bench start check
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

patch_file=tests/cases/wellload_start_offset.patch
corner=tt
tolerance_mv=0.05
# case: plant index, and the vnw_start_mv that the bench must print (the patch holds the array's
# well and the reduced load at 4 and -8, -8 and 4, 11 and 0, 0 and -9 mV from VDD)
plan="wellload_start_worst_second 1 -8
wellload_start_worst_first 2 -8
wellload_start_just_past 3 11
wellload_start_just_inside 4 -9"
cases="wellload_start_patch_applies $(echo "$plan" | awk '{print $1}')"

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
work=$(mktemp -d "$root/build/tests/wellload_start.XXXXXX") || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# plant the offsets in a copy of the bench, and point a copy of the configuration at it
mkdir -p "$work/benches"
cp benches/wellload.sp "$work/benches/wellload.sp"
if (cd "$work" && patch -p1 --fuzz=0 < "$root/$patch_file" > patch.log 2>&1) && ! grep -qiE 'fuzz|offset [0-9]' "$work/patch.log"; then
    verdict wellload_start_patch_applies ok
else
    sed 's/^/#   /' "$work/patch.log"
    fail_all "the offsets did not apply to the bench"
fi
sed 's#^deck = "benches/wellload.sp"$#deck = "'"$work"'/benches/wellload.sp"#' signoff/rbbgen_sky130.toml > "$work/config.toml"
grep -q "^deck = \"$work/benches/wellload.sp\"$" "$work/config.toml" || fail_all "the configuration copy does not name the copied bench"
point=$(python3 benches/corner_point.py signoff/rbbgen_sky130.toml $corner) || fail_all "no point for $corner"

# run every case in one call on the schematic
echo "# running $(echo "$plan" | wc -l) copies of the bench on the schematic at $corner"
signoff sim "$work/config.toml" wellload --schematic --corner $corner --samples 0 $point \
    --at plant=$(echo "$plan" | awk '{print $2}' | paste -sd,) -j 4 --out "$work/sim" > "$work/sim.txt" 2>&1

# each printed start error must match the larger planted one, with its sign
while read -r name index want; do
    logs=$(ls "$work"/sim/spec/wellload/${corner}_plant_${index}[._]*/run.log 2>/dev/null)
    got=""
    [ "$(echo "$logs" | grep -c .)" -eq 1 ] && got=$(awk '$1 == "vnw_start_mv" && $2 == "=" { print $3 }' "$logs")
    if [ "$(echo "$got" | grep -c .)" -eq 1 ] && is_num "$got" \
        && awk -v g="$got" -v w="$want" -v t="$tolerance_mv" 'BEGIN { d = g - w; exit !(d <= t && -d <= t) }'; then
        echo "# $name: vnw_start_mv = $got, planted $want"
        verdict $name ok
    else
        echo "# $name: vnw_start_mv '$got', planted $want; see the log below"
        tail -3 "$work/sim.txt" | sed 's/^/#   /'
        verdict $name no
    fi
done <<< "$plan"
exit $failed
