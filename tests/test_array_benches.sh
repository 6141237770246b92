#!/usr/bin/env bash
# Guards of the array's pattern and leakage benches, and the leakage cut by hand
set -u
cd "$(dirname "$0")/.."
cases="pattern_clean_tt pattern_stuck_bit_counts_one leakage_hand_tt"

fail_all() {
    echo "# $1" >&2
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

for tool in signoff ngspice awk python3; do
    command -v $tool >/dev/null || fail_all "$tool is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] || fail_all "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
[ -r "$models" ] || fail_all "no sky130A FET models under PDK_ROOT"
mkdir -p build/tests

# run BENCH: the bench on the schematic at tt, in a folder of its own
run() {
    local out=build/tests/array_$1.signoff
    signoff sim signoff/rbbgen_sky130.toml "$1" --schematic --corner tt --samples 0 --out "$out" > "$out.txt" 2>&1
    grep -q 'SIGNOFF ERROR' "$out.txt" && return 1
    [ -r "$out/spec/$1/tt/run.log" ] && [ -r "$out/spice/.spiceinit" ]
}

# figure LOG NAME: the value printed as 'NAME = number'
figure() {
    local v
    v=$(awk -v n="$2" '$1 == n && $2 == "=" { print $3 }' "$1" 2>/dev/null)
    [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" && echo "$v"
}

verdict() {
    if [ "$2" = 1 ]; then echo "PASS $1"; else echo "FAIL $1"; fi
}

echo "# pattern bench, schematic, tt"
run pattern || fail_all "signoff sim pattern failed; see build/tests/array_pattern.signoff.txt"
src=build/tests/array_pattern.signoff/spec/pattern/tt
errors=$(figure $src/run.log errors)
echo "# errors ${errors:-missing}"
ok=0; is_num "${errors:-x}" && awk -v e="$errors" 'BEGIN { exit !(e == 0) }' && ok=1
verdict pattern_clean_tt $ok

echo "# the same run with cell (3,4) stuck at 1: the inverse pattern reads it wrong once"
d=build/tests/array_pattern.stuck
rm -rf $d; mkdir -p $d
cp $src/run.sp build/tests/array_pattern.signoff/spice/.spiceinit $d/
# the stuck copy: sram6t under another name with Q tied to VDDA through 1 ohm, placed as XC34
awk '$1 == "XC34" { $NF = "sram6t_stuck" } { print }' $src/cells.spice > $d/cells.spice
awk '/^\.subckt sram6t /, /^\.ends/' $src/cells.spice |
    sed 's/^\.subckt sram6t /.subckt sram6t_stuck /; /^\.ends/i RSTUCK Q VDDA 1' >> $d/cells.spice
errors_stuck=missing
if grep -q '^XC34 .* sram6t_stuck$' $d/cells.spice && grep -q '^RSTUCK Q VDDA 1$' $d/cells.spice; then
    (cd $d && ngspice -b run.sp > run.log 2>&1) && errors_stuck=$(figure $d/run.log errors)
fi
echo "# errors with the stuck cell: ${errors_stuck:-missing}"
ok=0; is_num "${errors_stuck:-x}" && awk -v e="$errors_stuck" 'BEGIN { exit !(e == 1) }' && ok=1
verdict pattern_stuck_bit_counts_one $ok

echo "# leakage bench, schematic, tt"
cut=missing; sl=missing
if run leakage; then
    log=build/tests/array_leakage.signoff/spec/leakage/tt
    cut=$(figure $log/run.log cut_ratio)
    [ -z "$cut" ] && cut=$(awk '$1 == "cut_ratio" { print $3 }' $log/post.log 2>/dev/null)
    sl=$(figure $log/run.log sl_vdd_mv)
fi
echo "# cut_ratio ${cut:-missing}, source line ${sl:-missing} mV"

# By hand: the body-effect equation of the leakage lecture notes (section 1),
# dVth = gamma (sqrt(|Vbs| + 2 psi) - sqrt(2 psi)), with gamma the long-channel K1 of the
# kit's pfet_01v8 card and 2 psi = 2 kT/q ln(NDEP/ni), and the cut 10^(dVth/S), with S the
# subthreshold swing of one pfet_01v8 W 0.42 L 0.15 swept here at the array's drain bias.
card=$(awk '/^\.model pshort_model\.1 /{ f = 1; next } f && /^\.model/ { exit } f' "$models")
k1=$(echo "$card" | grep -o ' k1 = [-0-9.eE+]*' | head -1 | awk '{ print $3 }')
ndep=$(echo "$card" | grep -o ' ndep = [-0-9.eE+]*' | head -1 | awk '{ print $3 }')
echo "# pshort_model.1 (long channel): k1 ${k1:-missing}, ndep ${ndep:-missing} cm^-3"
swing=missing
if is_num "${k1:-x}" && is_num "${ndep:-x}" && is_num "${sl:-x}"; then
    d=build/tests/array_swing
    rm -rf $d; mkdir -p $d
    cp build/tests/array_leakage.signoff/spice/.spiceinit $d/
    vds=$(awk -v s="$sl" 'BEGIN { printf "%.4f", 1.2 - s / 1000 }')
    { sed -n '1,/^\.include cells\.spice/p' build/tests/array_leakage.signoff/spec/leakage/tt/run.sp | sed '$d'
      cat <<DECK
.option gmin=1e-15
VS s 0 1.2
VG g 0 1.2
VD d 0 {1.2-$vds}
VB b 0 1.2
X1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.save @m.x1.msky130_fd_pr__pfet_01v8[id]
.control
dc vg 1.2 1.0 -0.01
let idd = abs(@m.x1.msky130_fd_pr__pfet_01v8[id])
meas dc i0 find idd at=1.2
meas dc i1 find idd at=1.1
let swing_mv = 100/log10(i1/i0)
print swing_mv
.endc
.end
DECK
    } > $d/run.sp
    (cd $d && ngspice -b run.sp > run.log 2>&1) && swing=$(figure $d/run.log swing_mv)
fi
echo "# swing ${swing:-missing} mV/decade at |Vds| ${vds:-?} V"
ok=0
if is_num "${swing:-x}" && is_num "${cut:-x}"; then
    hand=$(awk -v k1="$k1" -v n="$ndep" -v s="$swing" 'BEGIN {
        vt = 8.617333e-5 * 300.15; phi = 2 * vt * log(n / 1.0e10)
        dv = k1 * (sqrt(0.6 + phi) - sqrt(phi))
        printf "%.4f %.4f %.2f", phi, dv, exp(log(10) * dv / (s / 1000)) }')
    read -r phi dv cut_hand <<< "$hand"
    ratio=$(awk -v a="$cut" -v b="$cut_hand" 'BEGIN { printf "%.3f", a / b }')
    echo "# 2 psi $phi V, dVth $dv V, cut by hand $cut_hand, simulated $cut, ratio $ratio"
    awk -v r="$ratio" 'BEGIN { exit !(r > 1 / 1.5 && r < 1.5) }' && ok=1
fi
verdict leakage_hand_tt $ok
