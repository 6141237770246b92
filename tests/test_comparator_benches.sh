#!/usr/bin/env bash
# Guards of the offset and decision benches
set -u
cd "$(dirname "$0")/.."
cases="decision_clean_ss_cold decision_no_preset_counts_whole decision_at_trip_not_faster offset_swapped_inputs_prints_end"

fail_all() {
    echo "# $1" >&2
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}

is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

for tool in signoff ngspice awk; do
    command -v $tool >/dev/null || fail_all "$tool is not on PATH"
done
mkdir -p build/tests

# run BENCH: the bench on the schematic at ss_cold, in a folder of its own
run() {
    local out=build/tests/comparator_$1.signoff
    signoff sim signoff/rbbgen_sky130.toml "$1" --schematic --corner ss_cold --samples 0 --out "$out" > "$out.txt" 2>&1
    grep -q 'SIGNOFF ERROR' "$out.txt" && return 1
    [ -r "$out/spec/$1/ss_cold/run.sp" ] && [ -r "$out/spice/.spiceinit" ]
}

# variant BENCH NAME SED: a copy of the bench's run deck edited by SED, run by ngspice; the
# copy must differ from the deck
variant() {
    local src=build/tests/comparator_$1.signoff d=build/tests/comparator_$1.$2
    rm -rf "$d"; mkdir -p "$d"
    cp "$src/spec/$1/ss_cold/cells.spice" "$src/spice/.spiceinit" "$d/"
    sed -E "$3" "$src/spec/$1/ss_cold/run.sp" > "$d/run.sp"
    cmp -s "$d/run.sp" "$src/spec/$1/ss_cold/run.sp" && { echo "# $2: the edit changed nothing" >&2; return 1; }
    (cd "$d" && ngspice -b run.sp > run.log 2>&1) || { echo "# $2: ngspice failed; see $d/run.log" >&2; return 1; }
}

# figure LOG NAME: the value printed as 'NAME = number'
figure() {
    local v
    v=$(awk -v n="$2" '$1 == n && $2 == "=" { print $3 }' "$1" 2>/dev/null)
    [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" && echo "$v"
}

echo "# decision bench, schematic, ss_cold"
run decision || fail_all "signoff sim decision failed; see build/tests/comparator_decision.signoff.txt"
log=build/tests/comparator_decision.signoff/spec/decision/ss_cold/run.log
t_up=$(figure "$log" t_up_ns); t_dn=$(figure "$log" t_dn_ns); t=$(figure "$log" t_decide_ns)
echo "# clean: t_up_ns $t_up, t_dn_ns $t_dn, t_decide_ns $t"

echo "# the same deck with the preset pulse removed: the latch starts undecided"
t_nopre=missing
variant decision nopreset 's/^(IPRE 0 outp PULSE\(0 )\{500u\*pre\}/\10/I' && \
    t_nopre=$(figure build/tests/comparator_decision.nopreset/run.log t_decide_ns)
echo "# no preset: t_decide_ns ${t_nopre:-missing}"

echo "# the same deck with the timed inputs at the trip itself"
t_trip=missing
variant decision attrip 's/^let (vup_v|vdn_v) = \( \$trip \) [+-] 0\.1m$/let \1 = ( $trip )/' && \
    t_trip=$(figure build/tests/comparator_decision.attrip/run.log t_decide_ns)
echo "# at the trip: t_decide_ns ${t_trip:-missing}"

echo "# offset bench, schematic, ss_cold, and a copy with the comparator's inputs swapped"
off_swap=missing
if run offset; then
    variant offset swapped 's/^(XC) inp inn /\1 inn inp /I' && \
        off_swap=$(figure build/tests/comparator_offset.swapped/run.log offset_mv)
fi
echo "# swapped inputs: offset_mv ${off_swap:-missing}"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
awk -v u="$t_up" -v d="$t_dn" -v t="$t" 'BEGIN { exit (u > 0 && d > 0 && t > 0 && t < 50 && (t == u || t == d)) ? 0 : 1 }' 2>/dev/null \
    && is_num "$t" && verdict decision_clean_ss_cold ok || verdict decision_clean_ss_cold no
[ "$t_nopre" = 99.9 ] || awk -v v="$t_nopre" 'BEGIN { exit (v == 99.9) ? 0 : 1 }' 2>/dev/null \
    && is_num "$t_nopre" && verdict decision_no_preset_counts_whole ok || verdict decision_no_preset_counts_whole no
is_num "$t_trip" && awk -v a="$t_trip" -v t="$t" 'BEGIN { exit (a >= t) ? 0 : 1 }' \
    && verdict decision_at_trip_not_faster ok || verdict decision_at_trip_not_faster no
is_num "$off_swap" && awk -v v="$off_swap" 'BEGIN { exit (v == 16) ? 0 : 1 }' \
    && verdict offset_swapped_inputs_prints_end ok || verdict offset_swapped_inputs_prints_end no
exit $failed
