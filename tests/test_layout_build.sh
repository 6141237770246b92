#!/usr/bin/env bash
# Layout build input checks
set -u
root=$(cd "$(dirname "$0")/.." && pwd)

cases=()
failed=0

fail_all() {
    echo "# $1"
    # the case names are only known by running them: name the script's own case instead
    echo "FAIL layout_build_setup"
    exit 1
}

for tool in git tar make magic sed; do
    command -v $tool >/dev/null || fail_all "$tool is not on PATH"
done

work=$(mktemp -d "${TMPDIR:-/tmp}/layout_build.XXXXXX") || fail_all "mktemp failed"
trap 'rm -rf "$work"' EXIT
base=$work/base
mkdir "$base"
# the tracked files as they are in the work tree (build/ is not tracked)
git -C "$root" ls-files -z > "$work/files" || fail_all "git ls-files failed in $root"
[ -s "$work/files" ] || fail_all "git ls-files listed nothing in $root"
tar -C "$root" --null -T "$work/files" -cf - | tar -xf - -C "$base" || fail_all "copying the tracked tree failed"
[ -e "$base/build" ] && fail_all "the tracked tree holds build/"

# The Makefile's own magic command line (rcfile from PDK_ROOT), for the runs without make.
printf 'include Makefile\nprint-magic:\n\t@echo $(MAGIC)\n' > "$work/print.mk"
magic_cmd=$(make -s -C "$base" -f "$work/print.mk" print-magic 2>/dev/null)
case "$magic_cmd" in magic\ *) ;; *) fail_all "no MAGIC command in the Makefile ('$magic_cmd')" ;; esac
rcfile=$(echo "$magic_cmd" | sed -n 's/.*-rcfile \([^ ]*\).*/\1/p')
[ -f "$rcfile" ] || fail_all "Magic rcfile '$rcfile' is missing (PDK_ROOT=${PDK_ROOT:-unset})"

# ---- one case's tree, edits and build ----

T=""      # the case's tree
why=""    # why a case could not be set up (its FAIL then says so)

tree() {
    T=$work/$1
    why=""
    rm -rf "$T"
    cp -a "$base" "$T"
}

# setp FILE INST KEY VALUE: KEY=VALUE on instance INST's line of FILE (a schematic).
setp() {
    local f=$1 inst=$2 key=$3 val=$4
    sed -i -E "/^$inst /s/ $key=[^ ]*/ $key=$val/" "$T/$f"
    grep -qE "^$inst .* $key=$val( |\$)" "$T/$f" || why="$why edit $inst $key=$val did not apply;"
}

# edit FILE SED-EXPRESSION: any other edit; it must change the file.
edit() {
    sed -i -E "$2" "$T/$1"
    cmp -s "$T/$1" "$base/$1" && why="$why edit '$2' left $1 unchanged;"
}

# testcell TCL: a cell 'tcase' whose drawing proc is TCL (a primitive call), with a stub schematic
# so that the Makefile's pattern rule builds it like any cell.
testcell() {
    printf '# test cell, written by tests/test_layout_build.sh\nproc cell::tcase {} { %s }\n' "$1" > "$T/layout/tcase.tcl"
    printf '* tcase: stub schematic, written by tests/test_layout_build.sh\n.subckt tcase\n.ends\n' > "$T/cells/sky130/tcase.spice"
}

# stale CELL: an old GDS from an earlier run, which a failed build must not leave behind.
stale() {
    mkdir -p "$T/build/gds/sky130"
    echo stale > "$T/build/gds/sky130/$1.gds"
    touch -d '2000-01-01' "$T/build/gds/sky130/$1.gds"
}

rc=0
# run_make_sg CELL: the SG13G2 build of CELL
run_make_sg() {
    (cd "$T" && make "build/gds/sg13g2/$1.gds" < /dev/null) > "$T/out" 2>&1
    rc=$?
}

run_make() {
    (cd "$T" && make "build/gds/sky130/$1.gds" < /dev/null) > "$T/out" 2>&1
    rc=$?
}

# run_magic [VAR=VALUE ...]: the Makefile's magic command line, with CELL as given (or unset).
run_magic() {
    (cd "$T" && env -u CELL KIT=sky130 "$@" $magic_cmd layout/make_gds.tcl < /dev/null) > "$T/out" 2>&1
    rc=$?
}

# The build's words: make's output and every Magic log it left.
said() { cat "$T/out" "$T"/build/gds/*/*.magic.log 2>/dev/null; }

verdict() {
    cases+=("$1")
    if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi
    rm -rf "$T"
}

# must_fail NAME PATTERN: non-zero exit, no GDS under build/, and PATTERN (ERE) in what it said.
must_fail() {
    local name=$1 pat=$2 gds
    gds=$(find "$T/build" -name '*.gds' 2>/dev/null)
    if [ -n "$why" ]; then
        echo "# $name: not set up:$why"; verdict "$name" no
    elif [ $rc -eq 0 ] || [ -n "$gds" ] || ! said | grep -qE -- "$pat"; then
        echo "# $name: exit $rc; GDS left: ${gds:-none}; '$pat' said: $(said | grep -qE -- "$pat" && echo yes || echo no); its messages:"
        said | grep -E '^make_gds: |^make: |^magic wrote' | grep -v 'Magic DRC' | head -3 | sed 's/^/#   /'
        verdict "$name" no
    else
        verdict "$name" ok
    fi
}

# must_build NAME CELL ?KIT?: exit 0 and a non-empty GDS stream file (HEADER record 00 06 00 02).
must_build() {
    local name=$1 g=$T/build/gds/${3:-sky130}/$2.gds head
    head=$(od -An -tx1 -N4 "$g" 2>/dev/null | tr -d ' \n')
    if [ -n "$why" ]; then
        echo "# $name: not set up:$why"; verdict "$name" no
    elif [ $rc -ne 0 ] || [ ! -s "$g" ] || [ "$head" != 00060002 ]; then
        echo "# $name: exit $rc; GDS $([ -e "$g" ] && echo "of $(wc -c < "$g") bytes" || echo missing), header '$head'; its messages:"
        said | grep -E '^make_gds: |^make: |^magic wrote' | grep -v 'Magic DRC' | head -3 | sed 's/^/#   /'
        verdict "$name" no
    else
        verdict "$name" ok
    fi
}

R=cells/sky130/rbb_rectifier.spice
P=cells/sky130/rbb_pump.spice

# ---- the clean tree, and the capacitor columns of unequal length (a planted fault halves one) ----
tree clean_rect; run_make rbb_rectifier; must_build clean_rectifier_builds rbb_rectifier
tree clean_pump; run_make rbb_pump; must_build clean_pump_builds rbb_pump
tree xca2; setp $P XCA m 2; run_make rbb_pump; must_build pump_xca2_xcb4_builds rbb_pump
tree xcb2; setp $P XCB m 2; run_make rbb_pump; must_build pump_xca4_xcb2_builds rbb_pump

# ---- which cell ----
tree nocell; run_magic; must_fail cell_unset_fails 'CELL is not set'
tree emptycell; run_magic CELL=; must_fail cell_empty_fails 'CELL is not set'
tree kit_unset; (cd "$T" && env -u KIT CELL=rbb_rectifier $magic_cmd layout/make_gds.tcl < /dev/null) > "$T/out" 2>&1; rc=$?; must_fail kit_unset_fails 'KIT is not set'
tree unknown_kit; run_magic CELL=rbb_rectifier KIT=nokit; must_fail kit_unknown_fails 'no kit table .*nokit\.tcl'
tree unknown_s; run_magic CELL=nocell; must_fail cell_unknown_fails 'no layout script .*nocell\.tcl'
tree unknown_m; run_make nocell; must_fail cell_unknown_make_fails "No rule to make target .*nocell\.gds"

# ---- the schematic: absent, empty, garbled, an instance missing ----
tree noschem_s; rm "$T/$R"; run_magic CELL=rbb_rectifier; must_fail schematic_absent_fails "couldn't open .*rbb_rectifier\.spice"
tree noschem_m; rm "$T/$R"; run_make rbb_rectifier; must_fail schematic_absent_make_fails "No rule to make target .*rbb_rectifier\.spice"
# the pump draws the rectifier as its subcell, from the rectifier's schematic
tree noschem_p; rm "$T/$R"; run_magic CELL=rbb_pump; must_fail schematic_absent_subcell_fails "couldn't open .*rbb_rectifier\.spice"
tree emptyschem; : > "$T/$R"; run_make rbb_rectifier; must_fail schematic_empty_fails 'has no instance XM'
tree garbled_w; setp $R XMO W abc; run_make rbb_rectifier; must_fail schematic_w_not_number_fails 'expected floating-point number but got "?abc'
tree garbled_m; setp $P XCA m four; run_make rbb_pump; must_fail schematic_cap_m_not_number_fails 'but got "?four'
tree noinst_r; edit $R '/^XMW2 /d'; run_make rbb_rectifier; must_fail instance_xmw2_missing_fails 'has no instance XMW2'
tree noinst_p; edit $P '/^XCB /d'; run_make rbb_pump; must_fail instance_xcb_missing_fails 'has no instance XCB'

# ---- device kind from the model: a model the kit table lacks stops the build; either PMOS builds ----
tree kind_bad; edit $R '/^XMO /s/sky130_fd_pr__pfet_01v8_lvt/sky130_fd_pr__pfet_g5v0d10v5/'; run_make rbb_rectifier; must_fail model_not_in_kit_fails 'model sky130_fd_pr__pfet_g5v0d10v5 is no device of the kit table'
tree kind_std; edit $R '/^XMO /s/sky130_fd_pr__pfet_01v8_lvt/sky130_fd_pr__pfet_01v8/'; run_make rbb_rectifier; must_build xmo_standard_pfet_builds rbb_rectifier

# ---- transistor sizes: fingers, minimum width and length (per finger), multiplier ----
# (the minimum-width cases set XMW1 to one finger, so that W is the finger width)
# XMO W=16 nf=8: 16.04 splits into 2.005 um fingers on the grid, 16.01 does not
tree split_ok; setp $R XMO W 16.04; run_make rbb_rectifier; must_build mos_w_16.04_nf8_builds rbb_rectifier
tree split_bad; setp $R XMO W 16.01; run_make rbb_rectifier; must_fail mos_w_16.01_nf8_fails 'does not split into 8 fingers'
tree wmin_ok; setp $R XMW1 nf 1; setp $R XMW1 W 0.42; run_make rbb_rectifier; must_build mos_w_0.42_builds rbb_rectifier
tree wmin_bad; setp $R XMW1 nf 1; setp $R XMW1 W 0.415; run_make rbb_rectifier; must_fail mos_w_0.415_fails 'changes w 0.415 to 0.42'
tree wminn_bad; setp $P XD1NA W 0.415; run_make rbb_pump; must_fail mos_nfet_w_0.415_fails 'changes w 0.415 to 0.42'
# the minimum is per finger: 8 x 0.42 builds, 8 x 0.415 = 3.32 fails though 3.32 > 0.42
tree wfin_ok; setp $R XMO W 3.36; run_make rbb_rectifier; must_build mos_w_3.36_nf8_builds rbb_rectifier
tree wfin_bad; setp $R XMO W 3.32; run_make rbb_rectifier; must_fail mos_w_3.32_nf8_fails 'changes w 0.415 to 0.42'
# L=0.35 (the clean tree's pfet_01v8_lvt) is the minimum
tree lmin_bad; setp $R XMW1 L 0.345; run_make rbb_rectifier; must_fail mos_l_0.345_fails 'changes l 0.345 to 0.35'
tree nf0; setp $R XMW1 nf 0; run_make rbb_rectifier; must_fail mos_nf_0_fails 'prim::mos XMW1: nf 0'
tree mult; setp $R XMW1 m 2; run_make rbb_rectifier; must_fail mos_m_2_fails 'm=2; draw it as fingers'

# ---- stage capacitors: columns of 2 units or more, of the kit's 16 um unit, both branches ----
tree xca1; setp $P XCA m 1; run_make rbb_pump; must_fail cap_xca_m_1_fails 'XCA: N 1 '
tree xcb1; setp $P XCB m 1; run_make rbb_pump; must_fail cap_xcb_m_1_fails 'XCB: N 1 '
tree xcafr; setp $P XCA m 2.5; run_make rbb_pump; must_fail cap_xca_m_2.5_fails 'XCA: N 2.5 '
tree xcaw; setp $P XCA W 15; run_make rbb_pump; must_fail cap_xca_w_15_fails "XCA is not the kit's 16 um unit"
tree xcbl; setp $P XCB L 17; run_make rbb_pump; must_fail cap_xcb_l_17_fails "XCB is not the kit's 16 um unit"

# ---- the kit table ----
tree nokit; edit kits/sky130.tcl 's/^( *name +)sky130A$/\1nokit/'; run_make rbb_rectifier; must_fail kit_name_nokit_fails 'the kit table is nokit'
tree norule; edit kits/sky130.tcl '/^ *tap_w +0\.53$/d'; run_make rbb_rectifier; must_fail kit_rule_tap_w_missing_fails 'no rule tap_w'

# ---- no old GDS survives a failed build (make removes it, and so does make_gds.tcl itself) ----
tree stale_m; stale rbb_rectifier; edit $R '/^XMW2 /d'; run_make rbb_rectifier; must_fail stale_gds_removed_make 'has no instance XMW2'
tree stale_s; stale rbb_rectifier; edit $R '/^XMW2 /d'; run_magic CELL=rbb_rectifier; must_fail stale_gds_removed_script 'has no instance XMW2'

# ---- primitive limits, through a one-call test cell ----
# prim::tap_strip: the narrower side at least kit rule tap_w (0.53), whichever side it is
tree tap1; testcell 'prim::tap_strip p 0 0 5 0.53'; run_make tcase; must_build tap_w_0.530_builds tcase
tree tap2; testcell 'prim::tap_strip p 0 0 5 0.525'; run_make tcase; must_fail tap_w_0.525_fails 'narrower than the tap width 0.53'
tree tap3; testcell 'prim::tap_strip n 0 0 0.53 5 1'; run_make tcase; must_build tap_w_0.530_vertical_builds tcase
tree tap4; testcell 'prim::tap_strip n 0 0 0.525 5 1'; run_make tcase; must_fail tap_w_0.525_vertical_fails 'narrower than the tap width 0.53'
# off the origin, where the difference of two grid points is not exact in floating point
tree tap5; testcell 'prim::tap_strip p 1.1 0.1 6.1 0.63'; run_make tcase; must_build tap_w_0.530_offset_builds tcase
# the long side must hold a whole contact (0.17) past kit rule tap_cont_end (0.3) at both ends: 0.77
tree tap6; testcell 'prim::tap_strip p 0 0 0.77 0.53'; run_make tcase; must_build tap_len_0.770_builds tcase
tree tap7; testcell 'prim::tap_strip p 0 0 0.765 0.53'; run_make tcase; must_fail tap_len_0.765_fails 'too short for a contact'
tree tap8; testcell 'prim::tap_strip x 0 0 5 0.53'; run_make tcase; must_fail tap_kind_x_fails 'kind x is neither n nor p'
# prim::mim_array: W and L each from kit rules mim_w_min (2) to mim_w_max (30)
for side in w l; do
    for v in 2 1.995 30 30.005; do
        if [ $side = w ]; then args="$v 16"; else args="16 $v"; fi
        tree mim_$side$v; testcell "prim::mim_array XC 2 $args 0 0"; run_make tcase
        case $v in
            2|30) must_build mim_${side}_${v}_builds tcase ;;
            *)    must_fail mim_${side}_${v}_fails "XC: $side $v out of the kit's range" ;;
        esac
    done
done
tree mimn1; testcell 'prim::mim_array XC 1 16 16 0 0'; run_make tcase; must_fail mim_n_1_fails 'XC: N 1 '
# prim::guard_ring: an empty inner box, in x and in y
tree ring1; testcell 'prim::guard_ring p 0 0 0 5'; run_make tcase; must_fail ring_empty_x_fails 'prim::guard_ring: empty box'
tree ring2; testcell 'prim::guard_ring p 0 0 5 0'; run_make tcase; must_fail ring_empty_y_fails 'prim::guard_ring: empty box'
tree ring3; testcell 'prim::guard_ring n 0 0 5 5'; run_make tcase; must_build ring_5x5_builds tcase

# ---- prim::divider and rbb_divider ----
# a small array of two strings builds, each refusal names the call, and L starts at the generator's
# minimum (0.5 um)
V=cells/sky130/rbb_divider.spice
tree div1; testcell 'prim::divider divtest res_narrow 5 {dummy {A 1} {B 1} {A 2} dummy} 0 0'; run_make tcase; must_build divider_small_builds tcase
tree div2; testcell 'prim::divider divtest res_narrow 5 {{A 1} {A 2} dummy} 0 0'; run_make tcase; must_fail divider_first_not_dummy_fails 'prim::divider divtest: the first slot is not a dummy'
tree div3; testcell 'prim::divider divtest res_narrow 5 {dummy {A 1} {A 2}} 0 0'; run_make tcase; must_fail divider_last_not_dummy_fails 'prim::divider divtest: the last slot is not a dummy'
tree div4; testcell 'prim::divider divtest res_narrow 5 {dummy {A 1} {A 2} {A 1} dummy} 0 0'; run_make tcase; must_fail divider_unit_twice_fails 'prim::divider divtest: unit 1 of string A appears twice'
tree div5; testcell 'prim::divider divtest res_narrow 5 {dummy {A 1} {A 3} dummy} 0 0'; run_make tcase; must_fail divider_unit_missing_fails 'prim::divider divtest: string A misses unit 2 of 1 to 3'
tree div6; testcell 'prim::divider divtest res_narrow 5 {dummy {A 1} A2 dummy} 0 0'; run_make tcase; must_fail divider_bad_slot_fails "prim::divider divtest: slot 3 'A2' is neither dummy nor"
tree div7; testcell 'prim::divider divtest res_0p50 5 {dummy {A 1} dummy} 0 0'; run_make tcase; must_fail divider_kind_unknown_fails 'prim::divider divtest: unknown KIND res_0p50'
tree div8; testcell 'prim::divider divtest nfet 5 {dummy {A 1} dummy} 0 0'; run_make tcase; must_fail divider_kind_nfet_fails 'prim::divider divtest: unknown KIND nfet'
tree div9; testcell 'prim::divider divtest res_medium 0.5 {dummy {A 1} dummy} 0 0'; run_make tcase; must_build divider_l_0.5_builds tcase
tree div10; testcell 'prim::divider divtest res_medium 0.495 {dummy {A 1} dummy} 0 0'; run_make tcase; must_fail divider_l_0.495_fails 'prim::divider divtest: .*changes l 0.495 to 0.50'
# rbb_divider: the clean cell, and schematic edits that its placement can't draw
tree divc; run_make rbb_divider; must_build clean_divider_builds rbb_divider
tree divm; setp $V XCDB m 1; run_make rbb_divider; must_fail divider_xcdb_m_1_fails 'XCDB: N 1 '
tree divw; setp $V XCNB W 5; run_make rbb_divider; must_fail divider_xcnb_w_5_fails 'XCNT W=6 and XCNB W=5; a stacked pair needs one width'
tree divl; setp $V XRN3 L 180; run_make rbb_divider; must_build divider_xrn3_l_180_builds rbb_divider
tree divk; edit $V 's/^(XRN3 .*)res_xhigh_po_1p41 /\1res_xhigh_po_0p69 /'; run_make rbb_divider; must_fail divider_xrn3_other_kind_fails 'XRN3 is sky130_fd_pr__res_xhigh_po_0p69 .* the array draws one kind'
tree div11; testcell 'prim::divider divtest res_narrow {5 5 6 5} {dummy {A 1} {A 2} dummy} 0 0'; run_make tcase; must_build divider_lengths_a_slot_builds tcase
tree div12; testcell 'prim::divider divtest res_narrow {5 5 6} {dummy {A 1} {A 2} dummy} 0 0'; run_make tcase; must_fail divider_lengths_count_fails 'prim::divider divtest: 3 lengths for 4 slots'

# ---- prim::pair_cc, and prim::mos's low-Vt PMOS ----
# a pair at the generator's minimum W (0.42, at L 0.5) and minimum L (0.15, at W 1) builds, one grid step
# below fails; so do a kind that is not nfet or pfet and two sizes whose contacts the pair can't reach
tree pair_n; testcell 'prim::pair_cc pair_cc_t nfet 2 0.5 1 0 0'; run_make tcase; must_build pair_nfet_builds tcase
tree pair_p; testcell 'prim::pair_cc pair_cc_t pfet 2 0.5 1 0 0 down'; run_make tcase; must_build pair_pfet_down_builds tcase
tree pair_k; testcell 'prim::pair_cc pair_cc_t pfet_lvt 2 0.5 1 0 0'; run_make tcase; must_fail pair_kind_pfet_lvt_fails 'prim::pair_cc pair_cc_t: kind pfet_lvt is neither nfet nor pfet'
tree pair_w1; testcell 'prim::pair_cc pair_cc_t nfet 0.42 0.5 1 0 0'; run_make tcase; must_build pair_w_0.42_builds tcase
tree pair_w2; testcell 'prim::pair_cc pair_cc_t nfet 0.415 0.5 1 0 0'; run_make tcase; must_fail pair_w_0.415_fails 'prim::pair_cc pair_cc_t: .*changes w 0.415 to 0.42'
tree pair_l1; testcell 'prim::pair_cc pair_cc_t nfet 1 0.15 1 0 0'; run_make tcase; must_build pair_l_0.15_builds tcase
tree pair_l2; testcell 'prim::pair_cc pair_cc_t nfet 1 0.145 1 0 0'; run_make tcase; must_fail pair_l_0.145_fails 'prim::pair_cc pair_cc_t: .*changes l 0.145 to 0.15'
tree pair_v; testcell 'prim::pair_cc pair_cc_t nfet 0.42 0.15 1 0 0'; run_make tcase; must_fail pair_w_0.42_l_0.15_fails 'pair_cc_t: the via1 pads of a finger'
tree pair_nf; testcell 'prim::pair_cc pair_cc_t nfet 2 0.15 2 0 0'; run_make tcase; must_fail pair_nf_2_l_0.15_fails 'pair_cc_t: the generator contacts some gates at one end only'
# prim::mos pfet_lvt: the generator's minimum L is 0.35
tree lvt1; testcell 'prim::mos XL pfet_lvt 2 0.35 1 0 0'; run_make tcase; must_build mos_pfet_lvt_l_0.35_builds tcase
tree lvt2; testcell 'prim::mos XL pfet_lvt 2 0.345 1 0 0'; run_make tcase; must_fail mos_pfet_lvt_l_0.345_fails 'changes l 0.345 to 0.35'

# ---- sram8x8: the bit cell's sizes come from the schematic, its two halves alike ----
S=cells/sky130/sram8x8.spice
tree sram; run_make sram8x8; must_build clean_sram8x8_builds sram8x8
tree sram_pd; setp $S XPD1 W 1; setp $S XPD2 W 1; run_make sram8x8; must_build sram_xpd_w_1_builds sram8x8
tree sram_half; setp $S XPD2 W 1; run_make sram8x8; must_fail sram_xpd2_w_1_alone_fails 'sram8x8 XPD2: w 1 differs from XPD1.s 0.84; the bit cell is symmetric'
tree sram_pg; setp $S XPG1 W 1; setp $S XPG2 W 1; run_make sram8x8; must_fail sram_xpg_wider_than_xpd_fails 'sram8x8: XPG1 W 1 is wider than XPD1 W 0.84'
tree sram_nf; setp $S XPU1 nf 2; setp $S XPU2 nf 2; run_make sram8x8; must_fail sram_xpu_nf_2_fails 'sram8x8 XPU1: nf 2 m 1; the bit cell draws one finger'
tree sram_l; setp $S XPU1 L 0.18; setp $S XPU2 L 0.18; run_make sram8x8; must_fail sram_xpu_l_differs_fails 'sram8x8: XPU1 L 0.18 differs from XPD1 L 0.15'
tree sram_m; setp $S XMF m 2; run_make sram8x8; must_fail sram_xmf_m_2_fails 'sram8x8 XMF: m=2; draw it as fingers'

# ---- SG13G2: the same scripts on the second kit's table, sizes in metres with ng fingers ----
RG=cells/sg13g2/rbb_rectifier.spice
PG=cells/sg13g2/rbb_pump.spice
testcell_sg() {
    printf '# test cell, written by tests/test_layout_build.sh\nproc cell::tcase {} { %s }\n' "$1" > "$T/layout/tcase.tcl"
    printf '* tcase: stub schematic, written by tests/test_layout_build.sh\n.subckt tcase\n.ends\n' > "$T/cells/sg13g2/tcase.spice"
}
tree sg_rect; run_make_sg rbb_rectifier; must_build sg13g2_rectifier_builds rbb_rectifier sg13g2
tree sg_pump; run_make_sg rbb_pump; must_build sg13g2_pump_builds rbb_pump sg13g2
# a width in metres without the u suffix reads as the same um
tree sg_wm; edit $RG 's/^(XMO .* )w=[^ ]+/\1w=1.6e-05/'; run_make_sg rbb_rectifier; must_build sg13g2_w_in_metres_builds rbb_rectifier sg13g2
# ng is the finger count: 16.01 um does not split into 8 fingers on the grid
tree sg_split; edit $RG 's/^(XMO .* )w=[^ ]+/\1w=16.01u/'; run_make_sg rbb_rectifier; must_fail sg13g2_w_16.01_ng8_fails 'does not split into 8 fingers'
# the generator's minimum finger width 0.15 and length 0.13, one grid step below each
tree sg_wmin; edit $RG 's/^(XMW1 .* )w=[^ ]+ (l=[^ ]+) ng=[^ ]+/\1w=0.15u \2 ng=1/'; run_make_sg rbb_rectifier; must_build sg13g2_w_0.15_builds rbb_rectifier sg13g2
tree sg_wbad; edit $RG 's/^(XMW1 .* )w=[^ ]+ (l=[^ ]+) ng=[^ ]+/\1w=0.145u \2 ng=1/'; run_make_sg rbb_rectifier; must_fail sg13g2_w_0.145_fails 'changes w 0.145 to 0.15'
tree sg_lbad; edit $RG 's/^(XMW1 .* )l=[^ ]+/\1l=0.125u/'; run_make_sg rbb_rectifier; must_fail sg13g2_l_0.125_fails 'changes l 0.125 to 0.13'
tree sg_cap; edit $PG 's/^(XCA .* )w=16u/\1w=15u/'; run_make_sg rbb_pump; must_fail sg13g2_cap_w_15_fails "XCA is not the kit's 16 um unit"
# an entry that this kit leaves empty is refused by name
tree sg_lvt; testcell_sg 'prim::mos XL pfet_lvt 2 0.35 1 0 0'; run_make_sg tcase; must_fail sg13g2_pfet_lvt_refused_fails 'kit ihp-sg13g2: no entry gen,pfet_lvt'
# a SKY130 width is no resistor kind on either kit
tree sg_res; testcell_sg 'prim::divider divtest res_0p35 {5 5} {{A 1} {A 2}} 0 0'; run_make_sg tcase; must_fail sg13g2_divider_refused_fails 'prim::divider divtest: unknown KIND res_0p35'
# prim::pair_cc: W 0.455 is the least finger whose column metal1 and via1 pad meet M1.d (0.09 um2)
# at L 0.5, and L 0.13 the generator's least
tree sg_pair_n; testcell_sg 'prim::pair_cc pair_cc_t nfet 2 0.5 1 0 0'; run_make_sg tcase; must_build sg13g2_pair_nfet_builds tcase sg13g2
tree sg_pair_p; testcell_sg 'prim::pair_cc pair_cc_t pfet 4 0.5 2 0 0 down'; run_make_sg tcase; must_build sg13g2_pair_pfet_nf2_down_builds tcase sg13g2
tree sg_pair_w1; testcell_sg 'prim::pair_cc pair_cc_t nfet 0.455 0.5 1 0 0'; run_make_sg tcase; must_build sg13g2_pair_w_0.455_builds tcase sg13g2
tree sg_pair_w2; testcell_sg 'prim::pair_cc pair_cc_t nfet 0.45 0.5 1 0 0'; run_make_sg tcase; must_fail sg13g2_pair_w_0.45_fails "pair_cc_t: a column's metal1 with its via1 pad would cover 0.0893 um2"
tree sg_pair_l1; testcell_sg 'prim::pair_cc pair_cc_t nfet 4 0.13 4 0 0'; run_make_sg tcase; must_build sg13g2_pair_l_0.13_nf4_builds tcase sg13g2
tree sg_pair_l2; testcell_sg 'prim::pair_cc pair_cc_t nfet 4 0.125 4 0 0'; run_make_sg tcase; must_fail sg13g2_pair_l_0.125_fails 'prim::pair_cc pair_cc_t: .*changes l 0.125 to 0.13'
# prim::divider on rppd: every kind builds and gets its EXTBlock; L starts at the generator's 0.5 um
tree sg_div; testcell_sg 'prim::divider divtest res_narrow 5 {dummy {A 1} {B 1} {A 2} dummy} 0 0'; run_make_sg tcase
extblock=$(said | grep -c 'EXTBlock over 5 rppd bodies')
must_build sg13g2_divider_narrow_builds tcase sg13g2
cases+=(sg13g2_divider_gets_extblock)
if [ "$extblock" -eq 1 ]; then echo "PASS sg13g2_divider_gets_extblock"; else echo "FAIL sg13g2_divider_gets_extblock"; failed=1; fi
tree sg_div_mw; testcell_sg 'prim::divider divtest res_medium 5 {dummy {A 1} dummy} 0 0; prim::divider divwide res_wide {5 5 6 5 5} {dummy {A 2} {A 1} {A 3} dummy} 0 15'; run_make_sg tcase; must_build sg13g2_divider_medium_wide_builds tcase sg13g2
tree sg_div_l1; testcell_sg 'prim::divider divtest res_narrow 0.5 {dummy {A 1} dummy} 0 0'; run_make_sg tcase; must_build sg13g2_divider_l_0.5_builds tcase sg13g2
tree sg_div_l2; testcell_sg 'prim::divider divtest res_narrow 0.495 {dummy {A 1} dummy} 0 0'; run_make_sg tcase; must_fail sg13g2_divider_l_0.495_fails 'prim::divider divtest: .*changes l 0.495 to 0.50'

echo "# ${#cases[@]} cases"
exit $failed
