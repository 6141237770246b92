#!/usr/bin/env bash
# Layout invariant check
set -u
cd "$(dirname "$0")/.."

cases="ring_closed_passes ring_sides_abutting_passes ring_open_fails ring_gap_one_grid_step_fails
ring_device_outside_fails pump_ring_each_rectifier_passes pump_outer_ring_only_fails
pump_one_rectifier_fails rectifier_renamed_fails divider_complete_passes divider_no_left_dummy_fails
divider_no_left_dummy_reversed_fails divider_no_right_dummy_fails divider_no_right_dummy_reversed_fails
divider_dummy_end_loose_fails pair_complete_passes pair_no_end_dummy_fails well_with_tap_passes
well_without_tap_fails well_ptap_only_fails gds_missing_fails gds_garbled_fails gds_truncated_fails
gds_unknown_name_fails
gds_not_given_fails gds_outside_kit_folders_fails sg13g2_ring_closed_passes sg13g2_ring_gap_one_grid_step_fails
sg13g2_ring_device_outside_fails sg13g2_ring_without_psd_fails sg13g2_ring_psd_flush_passes
sg13g2_ring_psd_one_grid_step_short_fails sg13g2_ring_poly_touching_passes sg13g2_ring_poly_one_grid_step_over_fails
sg13g2_pump_ring_each_rectifier_passes sg13g2_pump_outer_ring_only_fails sg13g2_well_with_tap_passes
sg13g2_well_psd_tie_only_fails sg13g2_well_without_tap_fails sg13g2_well_butted_tap_passes
sg13g2_well_tap_to_edge_passes sg13g2_well_tap_one_grid_step_past_fails sg13g2_gds_unlisted_fails
sg13g2_gds_garbled_fails ring_contact_touching_fails ring_contact_one_grid_step_on_passes
ring_contact_in_corner_fails ring_contact_one_grid_step_past_corner_passes well_tap_uncontacted_fails
sg13g2_well_tap_uncontacted_fails real_copy_passes real_ring_contacts_removed_fails
real_ring_bottom_contacts_removed_fails real_ring_top_contacts_removed_fails real_ring_left_contacts_removed_fails
real_ring_right_contacts_removed_fails real_ring_mcon_removed_fails real_ntap_contacts_removed_fails
sg13g2_real_copy_passes sg13g2_real_ring_contacts_removed_fails sg13g2_real_ring_bottom_contacts_removed_fails
sg13g2_real_ring_top_contacts_removed_fails sg13g2_real_ring_left_contacts_removed_fails
sg13g2_real_ring_right_contacts_removed_fails sg13g2_real_ring_metal1_removed_fails
sg13g2_real_ntap_contacts_removed_fails real_gds_rbb_rectifier_passes real_gds_rbb_pump_passes
real_gds_rbb_divider_passes real_gds_rbb_comparator_passes real_gds_sram8x8_passes
real_gds_sg13g2_rbb_rectifier_passes real_gds_sg13g2_rbb_pump_passes
batch_matches_own_run_ring_closed_passes batch_matches_own_run_ring_open_fails"

fail_all() {
    echo "# $1"
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

command -v klayout > /dev/null || fail_all "klayout is not on PATH"
mkdir -p build/tests
work=$(mktemp -d build/tests/layout_invariants.XXXXXX) || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# build the GDS of both kits, whose rectifiers get the deliberate test bugs in copies
echo "# make gds"
make -s gds > "$work/gds.out" 2>&1
gds_rc=$?
[ $gds_rc -eq 0 ] || { tail -5 "$work/gds.out"; echo "# make gds exited $gds_rc"; }

# build the test layouts and the planted copies
echo "# building the test layouts in $work"
klayout -b -r tests/invariant_cases.py -rd out="$work" -rd built=build/gds > "$work/cases.log" 2>&1 \
    || { tail -5 "$work/cases.log"; fail_all "the test layouts were not built"; }
grep '^plant: ' "$work/cases.log" | sed "s#$work/##; s/^/# /"

failed=0
out=""
rc=0

verdict() {
    if [ "$2" = ok ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        echo "# its check said:"
        sed 's/^/#   /' "$out" | tail -6
        failed=1
    fi
}

# Cases are listed first and checked together in one KLayout process (tests/invariant_run.py),
# because each KLayout start costs about 2.5 core-seconds; the verdicts are read afterwards.
listing=$work/cases.list
: > "$listing"
pending=()

# list a case: NAME [GDS]
check() {
    echo "$1 ${2:-}" >> "$listing"
}

# read a case's output and exit status once the batch has run
result() {
    out=$work/check.$1.out
    rc=$(cat "$work/check.$1.rc" 2>/dev/null) || rc=missing
    [ -r "$out" ] || { echo "# $1: no output from the batch" > "$work/check.$1.none"; out=$work/check.$1.none; rc=missing; }
}

# expect_pass NAME GDS: exit 0 and a PASS verdict
expect_pass() {
    check "$1" "$2"
    pending+=("judge_pass $1")
}
judge_pass() {
    result "$1"
    if [ "$rc" = 0 ] && tail -1 "$out" | grep -q " PASS, "; then verdict "$1" ok; else verdict "$1" no; fi
}

# expect_fail NAME GDS PATTERN [COUNT]: non-zero exit, a FAIL verdict and COUNT lines matching PATTERN
expect_fail() {
    check "$1" "$2"
    pending+=("judge_fail $1 $(printf '%q' "$3") ${4:-1}")
}
judge_fail() {
    local n
    result "$1"
    n=$(grep -cE -- "$2" "$out")
    if [ "$rc" != missing ] && [ "$rc" -ne 0 ] && tail -1 "$out" | grep -q " FAIL, " && [ "$n" -ge "$3" ]; then
        verdict "$1" ok
    else
        echo "# $1: exit $rc, $n lines match '$2'"
        verdict "$1" no
    fi
}

# rings round the rectifier, closed, cut and too small
expect_pass ring_closed_passes "$work/ring_closed/sky130/rbb_rectifier.gds"
expect_pass ring_sides_abutting_passes "$work/ring_sides_abutting/sky130/rbb_rectifier.gds"
expect_fail ring_open_fails "$work/ring_open/sky130/rbb_rectifier.gds" 'FAIL ring rbb_rectifier: no closed tap ring'
expect_fail ring_gap_one_grid_step_fails "$work/ring_gap_one_grid_step/sky130/rbb_rectifier.gds" 'FAIL ring rbb_rectifier: no closed tap ring'
expect_fail ring_device_outside_fails "$work/ring_device_outside/sky130/rbb_rectifier.gds" 'FAIL ring rbb_rectifier: tap ring .* leaves device or well shapes outside it'

# rings of the pump's two rectifiers, each checked on its own
expect_pass pump_ring_each_rectifier_passes "$work/pump_ring_each/sky130/rbb_pump.gds"
expect_fail pump_outer_ring_only_fails "$work/pump_outer_ring_only/sky130/rbb_pump.gds" 'FAIL ring rbb_pump/XR[12] \(rbb_rectifier\): no closed tap ring' 2
expect_fail pump_one_rectifier_fails "$work/pump_one_rectifier/sky130/rbb_pump.gds" 'FAIL cell rbb_rectifier: placed 1 time, but rbb_pump.gds must hold it 2'
expect_fail rectifier_renamed_fails "$work/rectifier_renamed/sky130/rbb_rectifier.gds" 'FAIL cell rbb_rectifier: placed 0 times'

# end dummies of dividers and pairs
expect_pass divider_complete_passes "$work/divider_complete/sky130/rbb_divider.gds"
expect_fail divider_no_left_dummy_fails "$work/divider_no_left_dummy/sky130/rbb_divider.gds" 'FAIL dummies .*first unit A1 has 2 of 2 terminals off the ring'
expect_fail divider_no_left_dummy_reversed_fails "$work/divider_no_left_dummy_reversed/sky130/rbb_divider.gds" 'FAIL dummies .*first unit A1 has 2 of 2 terminals off the ring'
expect_fail divider_no_right_dummy_fails "$work/divider_no_right_dummy/sky130/rbb_divider.gds" 'FAIL dummies .*last unit A3 has 2 of 2 terminals off the ring'
expect_fail divider_no_right_dummy_reversed_fails "$work/divider_no_right_dummy_reversed/sky130/rbb_divider.gds" 'FAIL dummies .*last unit A3 has 2 of 2 terminals off the ring'
expect_fail divider_dummy_end_loose_fails "$work/divider_dummy_end_loose/sky130/rbb_divider.gds" 'FAIL dummies .*first unit dummy1 has 1 of 2 terminals off the ring'
expect_pass pair_complete_passes "$work/pair_complete/sky130/rbb_comparator.gds"
expect_fail pair_no_end_dummy_fails "$work/pair_no_end_dummy/sky130/rbb_comparator.gds" 'FAIL dummies .*\(pair_cc_latch\): last unit XA5 has 3 of 3 terminals off the ring'

# N-well taps
expect_pass well_with_tap_passes "$work/well_with_tap/sky130/rbb_rectifier.gds"
expect_fail well_without_tap_fails "$work/well_without_tap/sky130/rbb_rectifier.gds" 'FAIL well rbb_rectifier N-well .* holds no N-tap'
expect_fail well_ptap_only_fails "$work/well_ptap_only/sky130/rbb_rectifier.gds" 'FAIL well rbb_rectifier N-well .* holds no N-tap'

# GDS files that can't be checked
mkdir -p "$work/missing/sky130" "$work/garbled/sky130" "$work/truncated/sky130"
expect_fail gds_missing_fails "$work/missing/sky130/rbb_rectifier.gds" 'FAIL gds rbb_rectifier.gds: missing'
printf 'not a GDS stream\n' > "$work/garbled/sky130/rbb_rectifier.gds"
expect_fail gds_garbled_fails "$work/garbled/sky130/rbb_rectifier.gds" 'FAIL gds rbb_rectifier.gds: unreadable'
head -c 400 "$work/ring_closed/sky130/rbb_rectifier.gds" > "$work/truncated/sky130/rbb_rectifier.gds"
expect_fail gds_truncated_fails "$work/truncated/sky130/rbb_rectifier.gds" 'FAIL gds rbb_rectifier.gds: unreadable'
expect_fail gds_unknown_name_fails "$work/gds_unknown_name/sky130/rbb_other.gds" 'FAIL gds rbb_other.gds: unknown GDS name'
check gds_not_given_fails
judge_not_given() {
    result gds_not_given_fails
    if [ "$rc" != missing ] && [ "$rc" -ne 0 ] && grep -q 'FAIL gds (none): no GDS given' "$out"; then verdict gds_not_given_fails ok; else verdict gds_not_given_fails no; fi
}
pending+=("judge_not_given")
expect_fail gds_outside_kit_folders_fails "$work/gds_outside_kit_folders/nokit/rbb_rectifier.gds" 'FAIL gds rbb_rectifier.gds: lies in folder nokit, which names no kit'

# SG13G2 rings, with the tap cut from Activ by pSD and GatPoly
rectifier=rbb_rectifier.gds
expect_pass sg13g2_ring_closed_passes "$work/ring_closed/sg13g2/$rectifier"
expect_fail sg13g2_ring_gap_one_grid_step_fails "$work/ring_gap_one_grid_step/sg13g2/$rectifier" 'FAIL ring rbb_rectifier: no closed tap ring'
expect_fail sg13g2_ring_device_outside_fails "$work/ring_device_outside/sg13g2/$rectifier" 'FAIL ring rbb_rectifier: tap ring .* leaves device or well shapes outside it'
expect_fail sg13g2_ring_without_psd_fails "$work/ring_without_psd/sg13g2/$rectifier" 'FAIL ring rbb_rectifier: no closed tap ring'
expect_pass sg13g2_ring_psd_flush_passes "$work/ring_psd_flush/sg13g2/$rectifier"
expect_fail sg13g2_ring_psd_one_grid_step_short_fails "$work/ring_psd_one_grid_step_short/sg13g2/$rectifier" 'FAIL ring rbb_rectifier: tap ring .* leaves device or well shapes outside it'
expect_pass sg13g2_ring_poly_touching_passes "$work/ring_poly_touching/sg13g2/$rectifier"
expect_fail sg13g2_ring_poly_one_grid_step_over_fails "$work/ring_poly_one_grid_step_over/sg13g2/$rectifier" 'FAIL ring rbb_rectifier: no closed tap ring'
expect_pass sg13g2_pump_ring_each_rectifier_passes "$work/pump_ring_each/sg13g2/rbb_pump.gds"
expect_fail sg13g2_pump_outer_ring_only_fails "$work/pump_outer_ring_only/sg13g2/rbb_pump.gds" 'FAIL ring rbb_pump/XR[12] \(rbb_rectifier\): no closed tap ring' 2

# SG13G2 N-well taps
expect_pass sg13g2_well_with_tap_passes "$work/well_with_tap/sg13g2/$rectifier"
expect_fail sg13g2_well_psd_tie_only_fails "$work/well_psd_tie_only/sg13g2/$rectifier" 'FAIL well rbb_rectifier N-well .* holds no N-tap'
expect_fail sg13g2_well_without_tap_fails "$work/well_without_tap/sg13g2/$rectifier" 'FAIL well rbb_rectifier N-well .* holds no N-tap'
expect_pass sg13g2_well_butted_tap_passes "$work/well_butted_tap/sg13g2/$rectifier"
expect_pass sg13g2_well_tap_to_edge_passes "$work/well_tap_to_edge/sg13g2/$rectifier"
expect_fail sg13g2_well_tap_one_grid_step_past_fails "$work/well_tap_one_grid_step_past/sg13g2/$rectifier" 'FAIL well rbb_rectifier N-well .* holds no N-tap'

# SG13G2 files that can't be checked
expect_fail sg13g2_gds_unlisted_fails "$work/gds_unlisted_on_kit/sg13g2/rbb_divider.gds" 'FAIL gds rbb_divider.gds: unknown GDS name \(the check.s sg13g2 table'
mkdir -p "$work/garbled/sg13g2"
printf 'not a GDS stream\n' > "$work/garbled/sg13g2/$rectifier"
expect_fail sg13g2_gds_garbled_fails "$work/garbled/sg13g2/$rectifier" 'FAIL gds rbb_rectifier.gds: unreadable'

# rings and N-taps tied to metal1: a contact touching the ring from outside or wholly in a
# corner, and one grid step onto the ring or into the side
ring_tie='FAIL ring rbb_rectifier: closed tap ring .* has no contact to metal1 on its'
expect_fail ring_contact_touching_fails "$work/ring_contact_touching/sky130/$rectifier" "$ring_tie left side \\("
expect_pass ring_contact_one_grid_step_on_passes "$work/ring_contact_one_grid_step_on/sky130/$rectifier"
expect_fail ring_contact_in_corner_fails "$work/ring_contact_in_corner/sky130/$rectifier" "$ring_tie bottom side \\("
expect_pass ring_contact_one_grid_step_past_corner_passes "$work/ring_contact_one_grid_step_past_corner/sky130/$rectifier"
untapped='FAIL well rbb_rectifier N-well .* holds no contacted N-tap'
expect_fail well_tap_uncontacted_fails "$work/well_tap_uncontacted/sky130/$rectifier" "$untapped"
expect_fail sg13g2_well_tap_uncontacted_fails "$work/well_tap_uncontacted/sg13g2/$rectifier" "$untapped"

# deliberate test bugs in copies of the built rectifier of each kit
for kit in sky130 sg13g2; do
    prefix=""
    upper=ring_mcon_removed
    if [ $kit = sg13g2 ]; then
        prefix=sg13g2_
        upper=ring_metal1_removed
    fi
    expect_pass ${prefix}real_copy_passes "$work/real_unchanged/$kit/$rectifier"
    expect_fail ${prefix}real_ring_contacts_removed_fails "$work/real_ring_contacts_removed/$kit/$rectifier" \
        "$ring_tie bottom, top, left and right sides \\("
    for side in bottom top left right; do
        expect_fail ${prefix}real_ring_${side}_contacts_removed_fails "$work/real_ring_${side}_contacts_removed/$kit/$rectifier" \
            "$ring_tie $side side \\("
    done
    expect_fail ${prefix}real_${upper}_fails "$work/real_$upper/$kit/$rectifier" "$ring_tie bottom, top, left and right sides \\("
    expect_fail ${prefix}real_ntap_contacts_removed_fails "$work/real_ntap_contacts_removed/$kit/$rectifier" "$untapped"
done

# check every listed case in one process, then judge them in order
echo "# checking $(wc -l < "$listing") cases in one KLayout process"
klayout -b -r tests/invariant_run.py -rd cases="$listing" -rd out="$work" > "$work/batch.log" 2>&1 \
    || echo "# the batch exited non-zero; see $work/batch.log"
for judge in "${pending[@]}"; do eval "$judge"; done

# the batch must say what klayout -b -r says: one passing and one failing case on their own
for pair in "ring_closed_passes $work/ring_closed/sky130/rbb_rectifier.gds" \
            "ring_open_fails $work/ring_open/sky130/rbb_rectifier.gds"; do
    set -- $pair
    own=$work/own.$1.out
    klayout -b -r checks/check_layout.py -rd gds="$2" > "$own" 2>&1
    own_rc=$?
    result "$1"
    if [ "$own_rc" = "$rc" ] && [ "$(grep -v '(.* s)$' "$own" | sort)" = "$(grep -v '(.* s)$' "$out" | sort)" ] \
        && [ "$(tail -1 "$own" | sed 's/(.* s)$//')" = "$(tail -1 "$out" | sed 's/(.* s)$//')" ]; then
        verdict batch_matches_own_run_$1 ok
    else
        echo "# $1: own run exit $own_rc, batch exit $rc"
        verdict batch_matches_own_run_$1 no
    fi
done

# the built GDS, through make check-layout
echo "# make check-layout"
out=$work/real.out
[ $gds_rc -eq 0 ] && make -s check-layout > "$out" 2>&1
rc=$?
for cell in rbb_rectifier rbb_pump rbb_divider rbb_comparator sram8x8; do
    if grep -q "^check_layout: build/gds/sky130/$cell.gds PASS, " "$out"; then
        verdict real_gds_${cell}_passes ok
    else
        verdict real_gds_${cell}_passes no
    fi
done
for cell in rbb_rectifier rbb_pump; do
    if grep -q "^check_layout: build/gds/sg13g2/$cell.gds PASS, " "$out"; then
        verdict real_gds_sg13g2_${cell}_passes ok
    else
        verdict real_gds_sg13g2_${cell}_passes no
    fi
done
[ $rc -eq 0 ] || { echo "# make gds or make check-layout exited $rc"; failed=1; }

exit $failed
