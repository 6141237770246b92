#!/usr/bin/env bash
# Planted start errors in a bench copy
# usage: bash tests/start_check.sh BENCH PATCH TOLERANCE_MV JOBS < PLAN
# PLAN lines: case name, plant index, the vnw_start_mv that the bench must print
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

bench=$1
patch_file=$2
tolerance_mv=$3
jobs=$4
corner=tt
plan=$(cat)
cases="${bench}_start_patch_applies $(echo "$plan" | awk '{print $1}')"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
fail_all() {
    echo "# $1"
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}
is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

[ -n "$plan" ] || fail_all "no cases given"
for tool in signoff patch python3; do
    command -v $tool > /dev/null || fail_all "$tool is not on PATH"
done
mkdir -p build/tests
work=$(mktemp -d "$root/build/tests/${bench}_start.XXXXXX") || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# plant the offsets in a copy of the bench, and point a copy of the configuration at it
mkdir -p "$work/benches"
cp "benches/$bench.sp" "$work/benches/$bench.sp" || fail_all "no benches/$bench.sp"
if (cd "$work" && patch -p1 --fuzz=0 < "$root/$patch_file" > patch.log 2>&1) && ! grep -qiE 'fuzz|offset [0-9]' "$work/patch.log"; then
    verdict ${bench}_start_patch_applies ok
else
    sed 's/^/#   /' "$work/patch.log"
    fail_all "the offsets did not apply to the bench"
fi
sed 's#^deck = "benches/'"$bench"'.sp"$#deck = "'"$work"'/benches/'"$bench"'.sp"#' signoff/rbbgen_sky130.toml > "$work/config.toml"
grep -q "^deck = \"$work/benches/$bench.sp\"$" "$work/config.toml" || fail_all "the configuration copy does not name the copied bench"
point=$(python3 benches/corner_point.py signoff/rbbgen_sky130.toml $corner) || fail_all "no point for $corner"

# run every case in one call on the schematic
echo "# running $(echo "$plan" | wc -l) copies of the $bench bench on the schematic at $corner"
signoff sim "$work/config.toml" $bench --schematic --corner $corner --samples 0 $point \
    --at plant=$(echo "$plan" | awk '{print $2}' | paste -sd,) -j $jobs --out "$work/sim" > "$work/sim.txt" 2>&1

# each printed start error must match the planted one, with its sign; signoff's figure line shows
# only the first 30 figures, so the run's own log is read
while read -r name index want; do
    logs=$(ls "$work"/sim/spec/$bench/${corner}_plant_${index}[._]*/run.log 2>/dev/null)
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
