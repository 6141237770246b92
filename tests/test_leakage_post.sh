#!/usr/bin/env bash
# Cases of the leakage bench's post-processor
set -u
cd "$(dirname "$0")/.."
inputs=tests/cases/leakage
mkdir -p build/tests
work=$(mktemp -d build/tests/leakage_post.XXXXXX) || { echo "FAIL leakage_post_work_folder"; exit 1; }
trap 'rm -rf "$work"' EXIT

# post DIR [VDD]: the post-processor's output for the two tables in DIR
post() {
    SIGNOFF_DIR="$1" SIGNOFF_VDD="${2:-1.2}" python3 benches/leakage_post.py 2>&1
}

# variant NAME SED_VDD SED_HI: a copy of the input tables edited by the two sed scripts
variant() {
    mkdir -p "$work/$1"
    sed -E "$2" $inputs/show_vdd.txt > "$work/$1/show_vdd.txt"
    sed -E "$3" $inputs/show_hi.txt > "$work/$1/show_hi.txt"
}

check() {
    if [ "$2" = 1 ]; then echo "PASS $1"; else echo "FAIL $1"; echo "# $3"; fi
}

# the sums, added up from the two tables' lines: off PFETs x1 (gate on its source) and x4
# (gate on its drain) carry 3 + 1 pA, then 0.15 + 0.05 pA; the junctions of all four PFETs
# add to 11 fA
echo "# input tables"
out=$(post $inputs)
echo "$out" | sed 's/^/# /'
ok=0
echo "$out" | grep -qx 'ich_vdd_pa = 4' && echo "$out" | grep -qx 'ich_hi_pa = 0.2' &&
    echo "$out" | grep -qx 'cut_ratio = 20' && echo "$out" | grep -qx 'ijunc_hi_pa = 0.011' &&
    echo "$out" | grep -qx 'pfets_off = 2' && ok=1
check post_known_sums $ok "$out"

echo "# the tables given the other way round: the ratio inverts"
mkdir -p $work/swapped
cp $inputs/show_vdd.txt $work/swapped/show_hi.txt
cp $inputs/show_hi.txt $work/swapped/show_vdd.txt
out=$(post $work/swapped)
ok=0; echo "$out" | grep -qx 'cut_ratio = 0.05' && ok=1
check post_tables_swapped_inverts $ok "$out"

echo "# an off PFET with its gate 0.299 V from its source counts as off (VDD/4 is 0.3 V)"
variant offedge 's/^(        vgs +)0 /\10.299 /' 's/^(        vgs +)0 /\10.299 /'
out=$(post $work/offedge)
ok=0; echo "$out" | grep -qx 'pfets_off = 2' && ok=1
check post_off_just_below_limit $ok "$out"

echo "# at 0.301 V it counts as on, and one off PFET in four is refused"
variant onedge 's/^(        vgs +)0 /\10.301 /' 's/^(        vgs +)0 /\10.301 /'
out=$(post $work/onedge); rc=$?
ok=0; [ $rc -ne 0 ] && echo "$out" | grep -q '1 of 4 PFETs are off' && ok=1
check post_off_just_above_limit_fails $ok "$out"

# refused inputs: each must exit non-zero with a message
refuse() {
    local name=$1 dir=$2 vdd=${3:-1.2} out rc
    out=$(post "$dir" "$vdd"); rc=$?
    local ok=0
    [ $rc -ne 0 ] && echo "$out" | grep -q '^leakage_post: ' && ok=1
    check "$name" $ok "exit $rc: $out"
}

variant garbled 's/^(         id +)3e-12/\1abc/' ''
refuse post_garbled_value_fails $work/garbled
mkdir -p $work/missing; cp $inputs/show_vdd.txt $work/missing/
refuse post_missing_table_fails $work/missing
variant norow '/^        ibd /{x;s/^/x/;/^x$/{x;d};x}' ''
refuse post_missing_row_fails $work/norow
variant model 's/xa\.x1:pshort/xa.x1:qshort/' ''
refuse post_unknown_model_fails $work/model
variant short 's/^(         id +3e-12 +-2e-13) .*/\1/' ''
refuse post_short_row_fails $work/short
variant empty '/./d' ''
refuse post_empty_table_fails $work/empty
variant unrun 's/[-0-9.]+e-1[0-9]/---------/g' ''
refuse post_unanalysed_table_fails $work/unrun
refuse post_vdd_not_number_fails $inputs abc
