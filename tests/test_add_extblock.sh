#!/usr/bin/env bash
# EXTBlock fix-up
set -u
cd "$(dirname "$0")/.."

cases="one_rppd_gets_extblock rppd_beside_nfet_only_rppd placed_pair_merged gap_0.305_merged
gap_0.31_stays_apart nfet_only_unchanged rhigh_only_unchanged rsil_only_unchanged second_run_unchanged
gds_not_given_fails gds_missing_fails gds_empty_fails gds_garbled_fails gds_two_tops_fails"

fail_all() {
    echo "# $1"
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

command -v klayout > /dev/null || fail_all "klayout is not on PATH"
mkdir -p build/tests
work=$(mktemp -d build/tests/add_extblock.XXXXXX) || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# build the test layouts
echo "# building the test layouts in $work"
klayout -b -r tests/extblock_cases.py -rd out="$work" > "$work/cases.log" 2>&1 \
    || { tail -5 "$work/cases.log"; fail_all "the test layouts were not built"; }

failed=0
out=$work/fix.out
rc=0

verdict() {
    if [ "$2" = ok ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        echo "# the fix-up said:"
        sed 's/^/#   /' "$out" | tail -4
        failed=1
    fi
}

# run the fix-up on one GDS (-rd gds=PATH, or nothing)
fix() {
    klayout -b -r layout/add_extblock.py "$@" > "$out" 2>&1
    rc=$?
}

probe() { klayout -b -r tests/extblock_probe.py -rd gds="$1" 2>&1; }

# expect NAME FILE PROBE-LINE: the fix-up passes, and the EXTBlock is as given
expect() {
    local name=$1 gds=$work/$2.gds want=$3 got
    fix -rd gds="$gds"
    got=$(probe "$gds")
    if [ $rc -eq 0 ] && [ "$got" = "$want" ]; then verdict "$name" ok; else echo "# $name: exit $rc, probe '$got', wanted '$want'"; verdict "$name" no; fi
}

# unchanged NAME FILE: the fix-up passes, says so and leaves the file as it was
unchanged() {
    local name=$1 gds=$work/$2.gds
    cp "$gds" "$work/before.gds"
    fix -rd gds="$gds"
    if [ $rc -eq 0 ] && cmp -s "$gds" "$work/before.gds" && grep -q 'unchanged' "$out"; then verdict "$name" ok; else echo "# $name: exit $rc, file $(cmp -s "$gds" "$work/before.gds" && echo same || echo changed)"; verdict "$name" no; fi
}

# must_fail NAME ARGS...: non-zero exit and a FAIL line
must_fail() {
    local name=$1
    shift
    fix "$@"
    if [ $rc -ne 0 ] && grep -q '^add_extblock: .* FAIL: ' "$out"; then verdict "$name" ok; else echo "# $name: exit $rc"; verdict "$name" no; fi
}

# layouts with rppd
expect one_rppd_gets_extblock one_rppd "extblock count=1 box=-0.180,-1.580,0.680,1.580 on_activ=0"
expect rppd_beside_nfet_only_rppd rppd_and_nfet "extblock count=1 box=-0.180,-1.580,0.680,1.580 on_activ=0"
expect placed_pair_merged placed_pair "extblock count=1 box=-0.180,-1.580,1.680,1.580 on_activ=0"
expect gap_0.305_merged gap_0p305 "extblock count=1 box=-0.180,-1.580,1.845,1.580 on_activ=0"
expect gap_0.31_stays_apart gap_0p31 "extblock count=2 box=-0.180,-1.580,1.850,1.580 on_activ=0"

# layouts without rppd, and a second run
unchanged nfet_only_unchanged nfet_only
unchanged rhigh_only_unchanged rhigh_only
unchanged rsil_only_unchanged rsil_only
unchanged second_run_unchanged one_rppd

# missing and garbled input
must_fail gds_not_given_fails
must_fail gds_missing_fails -rd gds="$work/absent.gds"
: > "$work/empty.gds"
must_fail gds_empty_fails -rd gds="$work/empty.gds"
head -c 2048 /dev/urandom > "$work/garbled.gds"
must_fail gds_garbled_fails -rd gds="$work/garbled.gds"
must_fail gds_two_tops_fails -rd gds="$work/two_tops.gds"

exit $failed
