#!/usr/bin/env bash
# SG13G2 rule script
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

# The case layouts come with their names from tests/sg13g2_rule_cases.py, which must write
# exactly this many; the cases below are this script's own.
drawn=102
cases="case_table_complete gds_missing_fails gds_empty_fails gds_garbled_fails gds_truncated_fails
compare_measured_vs_drawn compare_catches_swapped_metal_layers compare_catches_figures_in_nm
process_gds_not_given_fails process_gds_missing_fails process_gds_garbled_fails process_violation_fails
process_clean_passes make_fails_on_violation real_gds_sg13g2_rbb_rectifier_passes real_gds_sg13g2_rbb_pump_passes"

fail_all() {
    echo "# $1"
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

command -v klayout > /dev/null || fail_all "klayout is not on PATH"
command -v patch > /dev/null || fail_all "patch is not on PATH"
mkdir -p build/tests
work=$(mktemp -d "$root/build/tests/sg13g2_rules.XXXXXX") || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# build the test layouts
echo "# building the test layouts in $work"
klayout -b -r tests/sg13g2_rule_cases.py -rd out="$work/cases" > "$work/cases.log" 2>&1 \
    || { tail -5 "$work/cases.log"; fail_all "the test layouts were not built"; }

failed=0
out=""

verdict() {
    if [ "$2" = ok ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        if [ -f "$out" ]; then
            echo "# the script said:"
            sed 's/^/#   /' "$out" | tail -6
        fi
        failed=1
    fi
}

# add the files that can't be read to the table
table=$work/cases/expect.txt
listed=$(wc -l < "$table")
: > "$work/cases/gds_empty_fails.gds"
{ printf 'not a GDS stream\n'; seq 1 400; } > "$work/cases/gds_garbled_fails.gds"
head -c 300 "$work/cases/compare_case_passes.gds" > "$work/cases/gds_truncated_fails.gds"
cat >> "$table" <<'EOF'
gds_missing_fails fail - 0 - - FAIL: missing
gds_empty_fails fail - 0 - - FAIL: empty file
gds_garbled_fails fail - 0 - - FAIL: unreadable
gds_truncated_fails fail - 0 - - FAIL: unreadable
EOF

# check every case in one KLayout process (tests/sg13g2_rule_run.py), a file of output each
run_cases() {
    local script=$1 listing=$2 into=$3
    klayout -b -r tests/sg13g2_rule_run.py -rd script="$script" -rd cases="$listing" -rd out="$into" \
        > "$into.log" 2>&1
}
awk -v dir="$work/cases" 'NF {print $1, dir "/" $1 ".gds"}' "$table" > "$work/list"
echo "# running the rule script on $(wc -l < "$work/list") cases"
run_cases checks/check_sg13g2_rules.py "$work/list" "$work/run" || echo "# the case run exited non-zero"

# judge NAME VERDICT RULE COUNT FIGURE VALUE SAYS: exit status, violation lines, figure, message
judge() {
    local name=$1 want=$2 rule=$3 count=$4 figure=$5 value=$6 says=$7 status lines other got
    out=$work/run/$name.out
    [ -f "$out" ] || { echo "# $name: no output"; verdict "$name" no; return; }
    status=$(awk '$1 == "exit" {print $2}' "$out")
    lines=$(grep -c '^check_sg13g2_rules: FAIL [A-Za-z0-9.]*: ' "$out")
    other=$(grep '^check_sg13g2_rules: FAIL [A-Za-z0-9.]*: ' "$out" | grep -vc "^check_sg13g2_rules: FAIL $rule: ")
    if [ "$want" = pass ]; then
        [ "$status" = 0 ] && [ "$lines" -eq 0 ] && tail -2 "$out" | grep -q ' PASS, ' || { echo "# $name: exit $status, $lines violations"; verdict "$name" no; return; }
    elif [ "$rule" != - ]; then
        [ "$status" = 1 ] && [ "$lines" -eq "$count" ] && [ "$other" -eq 0 ] && tail -2 "$out" | grep -q ' FAIL, ' \
            || { echo "# $name: exit $status, $lines violation lines, $other of other rules, wanted $count of $rule"; verdict "$name" no; return; }
    else
        [ "$status" = 1 ] && grep -qF -- "$says" "$out" || { echo "# $name: exit $status, no '$says'"; verdict "$name" no; return; }
    fi
    if [ "$figure" != - ]; then
        got=$(awk -v n="$figure" '$1 == n && $2 == "=" {print $3}' "$out")
        if [ "$value" = none ]; then
            [ -z "$got" ] && grep -q "^# $figure: none" "$out" || { echo "# $name: $figure = '$got', wanted none"; verdict "$name" no; return; }
        else
            # spacings are exact to the database unit, and LU.b is rounded up to it
            awk -v got="$got" -v want="$value" -v n="$figure" 'BEGIN {
                if (got == "") exit 1
                tolerance = n ~ /^lu_b/ ? 0.0015 : 0.0005
                exit !(got - want <= tolerance && want - got <= tolerance) }' \
                || { echo "# $name: $figure = '$got', drawn $value"; verdict "$name" no; return; }
        fi
    fi
    verdict "$name" ok
}

# the table must hold every drawn case
if [ "$listed" -eq "$drawn" ]; then verdict case_table_complete ok; else echo "# $listed drawn cases, wanted $drawn"; verdict case_table_complete no; fi

while read -r name want rule count figure value says; do
    judge "$name" "$want" "$rule" "$count" "$figure" "$value" "$says"
done < "$table"

# compare FILE: every figure of compare.expect within one grid step (5 nm) of the drawn one
compare() {
    local name want got
    while read -r name want; do
        got=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3}' "$1")
        echo "#   $name measured '$got', drawn $want"
        awk -v got="$got" -v want="$want" 'BEGIN { exit !(got != "" && got - want <= 0.005 && want - got <= 0.005) }' || return 1
    done < "$work/cases/compare.expect"
}
out=$work/run/compare_case_passes.out
echo "# the comparison case, clean script"
if compare "$out"; then verdict compare_measured_vs_drawn ok; else verdict compare_measured_vs_drawn no; fi

# each deliberate bug on a copy of the script under build/, where the comparison must fail
echo "compare_case_passes $work/cases/compare_case_passes.gds" > "$work/compare.list"
for bug in swapped_metal_layers figures_in_nm; do
    patchfile=$root/tests/cases/sg13g2_rules/$bug.patch
    copy=$work/$bug
    mkdir -p "$copy/checks"
    cp checks/check_sg13g2_rules.py "$copy/checks/"
    out=$work/$bug.patch.out
    if ! head -3 "$patchfile" | grep -q 'deliberate test bug' \
        || ! (cd "$copy" && patch -p1 --fuzz=0 < "$patchfile") > "$out" 2>&1 \
        || grep -qiE 'fuzz|offset' "$out"; then
        echo "# $bug.patch did not apply exactly to a copy of the script"
        verdict "compare_catches_$bug" no
        continue
    fi
    run_cases "$copy/checks/check_sg13g2_rules.py" "$work/compare.list" "$copy/run"
    out=$copy/run/compare_case_passes.out
    echo "# the comparison case with $bug.patch"
    if [ -f "$out" ] && ! compare "$out"; then verdict "compare_catches_$bug" ok; else verdict "compare_catches_$bug" no; fi
done

# the script as make and CI run it, in a KLayout process of its own
process() {
    local name=$1
    shift
    out=$work/process.$name.out
    klayout -b -r checks/check_sg13g2_rules.py "$@" > "$out" 2>&1
    rc=$?
}
process gds_not_given_fails
if [ $rc -ne 0 ] && grep -q 'FAIL: no GDS given' "$out"; then verdict process_gds_not_given_fails ok; else verdict process_gds_not_given_fails no; fi
process gds_missing_fails -rd gds="$work/cases/absent.gds"
if [ $rc -ne 0 ] && grep -q 'FAIL: missing' "$out"; then verdict process_gds_missing_fails ok; else verdict process_gds_missing_fails no; fi
process gds_garbled_fails -rd gds="$work/cases/gds_garbled_fails.gds"
if [ $rc -ne 0 ] && grep -q 'FAIL: unreadable' "$out"; then verdict process_gds_garbled_fails ok; else verdict process_gds_garbled_fails no; fi
process violation_fails -rd gds="$work/cases/m2_e_space_0.235_fails.gds"
if [ $rc -ne 0 ] && grep -q '^check_sg13g2_rules: FAIL M2.e: ' "$out"; then verdict process_violation_fails ok; else verdict process_violation_fails no; fi
process clean_passes -rd gds="$work/cases/m2_e_space_0.24_passes.gds"
if [ $rc -eq 0 ] && tail -1 "$out" | grep -q ' PASS, '; then verdict process_clean_passes ok; else verdict process_clean_passes no; fi

# make check-sg13g2-rules on a GDS with a violation, then on the built GDS
echo "# make check-sg13g2-rules on a case with a violation"
out=$work/make_violation.out
make -s check-sg13g2-rules SG13G2_GDS="$work/cases/m1_e_space_0.215_fails.gds" > "$out" 2>&1
rc=$?
if [ $rc -ne 0 ] && grep -q '^check_sg13g2_rules: FAIL M1.e: ' "$out"; then verdict make_fails_on_violation ok; else verdict make_fails_on_violation no; fi

echo "# make the SG13G2 GDS, then make check-sg13g2-rules"
make -s build/gds/sg13g2/rbb_rectifier.gds build/gds/sg13g2/rbb_pump.gds > "$work/build.out" 2>&1 \
    || { tail -5 "$work/build.out"; echo "# the SG13G2 GDS were not built"; }
out=$work/real.out
make -s check-sg13g2-rules > "$out" 2>&1
rc=$?
for cell in rbb_rectifier rbb_pump; do
    if grep -q "^check_sg13g2_rules: build/gds/sg13g2/$cell.gds PASS, " "$out"; then
        verdict real_gds_sg13g2_${cell}_passes ok
    else
        verdict real_gds_sg13g2_${cell}_passes no
    fi
done
grep -E '^(check_sg13g2_rules: .*, top cell|lu_b_|m[0-9]_[ef]_|tm2_br_)' "$out" | sed 's/^/# /'
[ $rc -eq 0 ] || { echo "# make check-sg13g2-rules exited $rc"; failed=1; }

exit $failed
