#!/usr/bin/env bash
# Pump hand analysis against the schematic
set -u
cd "$(dirname "$0")/.."
tol_pct=15
edge_tol_pct=3
case_names="hand_vs_sim_ss_cold hand_vs_sim_rejects_x2 hand_vs_sim_rejects_sign hand_vs_sim_refill_ss_cold
hand_vs_sim_refill_vlow_ss_cold hand_vs_sim_edge_ss_cold hand_vs_sim_edge_vlow_ss_cold hand_vs_sim_edge_vstop_ss_cold
edges_table_current_ss_cold hand_catch_agrees_ss_cold"
failed=0

# A plain finite decimal.
is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

# within HAND SIM [TOL]: 0 when |HAND - SIM| / SIM <= TOL % (tol_pct unless given); 1 otherwise,
# and for a SIM that is not positive or either figure not a number.
within() {
    is_num "$1" && is_num "$2" || return 1
    awk -v h="$1" -v s="$2" -v t="${3:-$tol_pct}" 'BEGIN {
        if (s <= 0) exit 1
        d = (h - s) / s; if (d < 0) d = -d
        exit (100 * d <= t) ? 0 : 1 }'
}
pct() { is_num "$1" && is_num "$2" && awk -v h="$1" -v s="$2" 'BEGIN { printf "%+.1f", 100 * (h - s) / s }'; }
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }

# Run one kit's cases; a kit whose run or copy cannot be read fails all its cases.
run_kit() {
    local kit=$1 sfx=$2 out simlog simrc line sim handout copy n v point
    local hand hand2 vlow2 hand3 vlow3 vstop3 ratio3 need
    local edges="rise_a fall_a rise_b fall_b rise_a_mid fall_a_mid rise_b_mid fall_b_mid"
    local -A c
    names() { for n in $case_names; do echo "$n$sfx"; done; }
    fail_kit() { echo "# $kit: $1" >&2; for n in $(names); do verdict "$n" no; done; }

    # simulate the schematic at ss_cold in a folder of its own
    out=build/tests/hand_vs_sim_$kit.signoff
    simlog=build/tests/hand_vs_sim_$kit.sim.txt
    echo "# $kit: signoff sim pump --schematic --corner ss_cold"
    # pin the corner's own point, so that the range rows add no sweep
    point=$(python3 benches/corner_point.py signoff/rbbgen_$kit.toml ss_cold) || { fail_kit "no point for ss_cold"; return; }
    signoff sim signoff/rbbgen_$kit.toml pump --schematic --corner ss_cold --samples 0 $point --out "$out" > "$simlog" 2>&1
    simrc=$?
    # signoff sim exits 1 when a row misses; the figure line is still printed then
    grep -q 'SIGNOFF ERROR' "$simlog" && { fail_kit "signoff sim: $(grep 'SIGNOFF ERROR' "$simlog")"; return; }
    [ "$(grep -cE '^pump ss_cold[ :]' "$simlog")" -eq 1 ] || { fail_kit "signoff sim (exit $simrc) printed no single 'pump ss_cold' line; see $simlog"; return; }
    line=$(grep -E '^pump ss_cold[ :]' "$simlog")
    sim=$(echo "$line" | grep -oE '(^|[ ,:])iout_ua ?= ?[^, ]+' | sed -E 's/.*iout_ua ?= ?//')
    [ "$(echo "$sim" | grep -c .)" -eq 1 ] && is_num "$sim" || { fail_kit "iout_ua missing or unparsed ('$sim'); see $simlog"; return; }

    # read the hand analysis
    handout=$(tclsh analysis/pump_sizing.tcl $kit 2>&1) || { fail_kit "analysis/pump_sizing.tcl failed: $(echo "$handout" | tail -1)"; return; }
    hand_fig() {
        local v
        v=$(echo "$handout" | sed -n "s/^$1 = //p")
        [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" || { echo "# pump_sizing: $1 missing or unparsed ('$v')" >&2; echo missing; return; }
        echo "$v"
    }
    hand=$(hand_fig iout_ua_pmos_gate_ss_cold)
    hand2=$(hand_fig iout_ua_pmos_gate_refill_ss_cold)
    vlow2=$(hand_fig v_low_mv_pmos_gate_refill_ss_cold)
    hand3=$(hand_fig iout_ua_pmos_gate_edge_ss_cold)
    vlow3=$(hand_fig v_low_mv_pmos_gate_edge_ss_cold)
    vstop3=$(hand_fig v_stop_mv_pmos_gate_edge_ss_cold)
    ratio3=$(hand_fig catch_ratio_pmos_gate_edge)
    need=$(hand_fig need_ua)

    # copy the run deck: the held run alone, with the levels and the edges
    for n in iout_a va_low vb_low va_stop vb_stop $edges; do c[$n]=missing; done
    copy=build/tests/hand_vs_sim_$kit.held
    copy_read() {
        local figs
        echo "# $kit: held copy, 20 ps step"
        figs=$(bash analysis/measure_edges.sh --held "$out" ss_cold "$copy") || return 1
        for n in iout_a va_low vb_low va_stop vb_stop $edges; do
            v=$(echo "$figs" | awk -v n="$n" '$1 == n && $2 == "=" { print $3 }')
            [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" || { echo "# copy: $n missing or unparsed ('$v')" >&2; return 1; }
            c[$n]=$v
        done
        # the copy must be the run: its iout within 1 % of the bench's (a 20 ps step against the
        # bench's own, 0.65 % apart on SG13G2)
        within "$(awk -v a="${c[iout_a]}" 'BEGIN { printf "%.6g", 1e6 * a }')" "$sim" 1 \
            || { echo "# copy: its iout ${c[iout_a]} A is not the run's $sim uA" >&2; return 1; }
        echo "# $kit simulated levels at ss_cold: FA/FB refill end ${c[va_low]}/${c[vb_low]} V, transfer end ${c[va_stop]}/${c[vb_stop]} V"
    }
    copy_read || for n in iout_a va_low vb_low va_stop vb_stop $edges; do c[$n]=missing; done
    local vlow_sim=missing vstop_sim=missing
    if is_num "${c[va_low]}" && is_num "${c[vb_low]}"; then
        vlow_sim=$(awk -v a="${c[va_low]}" -v b="${c[vb_low]}" 'BEGIN { printf "%.1f", 500 * (a + b) }')
        vstop_sim=$(awk -v a="${c[va_stop]}" -v b="${c[vb_stop]}" 'BEGIN { printf "%.1f", 500 * (a + b) }')
    fi

    echo "# $kit ss_cold iout_ua: sim $sim (exit $simrc); first model $hand ($(pct "$hand" "$sim") %), second $hand2 ($(pct "$hand2" "$sim") %), drive edge $hand3 ($(pct "$hand3" "$sim") %); limit +-$tol_pct %"
    echo "# $kit ss_cold v_low_mv: sim $vlow_sim, second model $vlow2, drive edge $vlow3; v_stop_mv: sim $vstop_sim, drive edge $vstop3"

    within "$hand" "$sim" && verdict hand_vs_sim_ss_cold$sfx ok || verdict hand_vs_sim_ss_cold$sfx no
    # the comparison itself must refuse a doubled and a sign-swapped figure
    if is_num "$hand3"; then
        within "$(awk -v h="$hand3" 'BEGIN { printf "%.6g", 2 * h }')" "$sim" && verdict hand_vs_sim_rejects_x2$sfx no || verdict hand_vs_sim_rejects_x2$sfx ok
        within "$(awk -v h="$hand3" 'BEGIN { printf "%.6g", -h }')" "$sim" && verdict hand_vs_sim_rejects_sign$sfx no || verdict hand_vs_sim_rejects_sign$sfx ok
    else
        verdict hand_vs_sim_rejects_x2$sfx no; verdict hand_vs_sim_rejects_sign$sfx no
    fi
    within "$hand2" "$sim" && verdict hand_vs_sim_refill_ss_cold$sfx ok || verdict hand_vs_sim_refill_ss_cold$sfx no
    within "$vlow2" "$vlow_sim" && verdict hand_vs_sim_refill_vlow_ss_cold$sfx ok || verdict hand_vs_sim_refill_vlow_ss_cold$sfx no
    within "$hand3" "$sim" && verdict hand_vs_sim_edge_ss_cold$sfx ok || verdict hand_vs_sim_edge_ss_cold$sfx no
    within "$vlow3" "$vlow_sim" && verdict hand_vs_sim_edge_vlow_ss_cold$sfx ok || verdict hand_vs_sim_edge_vlow_ss_cold$sfx no
    within "$vstop3" "$vstop_sim" && verdict hand_vs_sim_edge_vstop_ss_cold$sfx ok || verdict hand_vs_sim_edge_vstop_ss_cold$sfx no

    # the committed edge table, as the hand analysis read it, must still be the bench's edges
    # (analysis/measure_edges.sh)
    local ok=ok
    for n in $edges; do
        v=$(hand_fig edge_${n}_ns_ss_cold)
        is_num "${c[$n]}" || { ok=no; continue; }
        within "$v" "$(awk -v s="${c[$n]}" 'BEGIN { printf "%.6g", 1e9 * s }')" $edge_tol_pct || { ok=no; echo "# $kit $n: table $v ns, bench ${c[$n]} s" >&2; }
    done
    verdict edges_table_current_ss_cold$sfx $ok

    # the halved-capacitor fault: the drive-edge model's verdict by the 4/3 rule against the
    # schematic's (sim iout / need below 4/3)
    if is_num "$ratio3" && is_num "$need"; then
        local hv sv
        hv=$(awk -v r="$ratio3" 'BEGIN { print (r < 4/3) ? 1 : 0 }')
        sv=$(awk -v s="$sim" -v n="$need" 'BEGIN { print (s / n < 4/3) ? 1 : 0 }')
        echo "# $kit halved capacitor by the 4/3 rule: drive edge ratio $ratio3 (caught $hv), schematic $(awk -v s="$sim" -v n="$need" 'BEGIN { printf "%.4f", s / n }') (caught $sv)"
        [ "$hv" = "$sv" ] && verdict hand_catch_agrees_ss_cold$sfx ok || verdict hand_catch_agrees_ss_cold$sfx no
    else
        verdict hand_catch_agrees_ss_cold$sfx no
    fi
}

mkdir -p build/tests
for tool in signoff tclsh ngspice; do
    command -v $tool >/dev/null || { echo "# $tool is not on PATH" >&2; for n in $case_names; do echo "FAIL $n"; echo "FAIL ${n}_sg13g2"; done; exit 1; }
done
run_kit sky130 ""
run_kit sg13g2 _sg13g2
exit $failed
