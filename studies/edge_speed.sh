#!/usr/bin/env bash
# Drive edge against current and stress
set -u
cd "$(dirname "$0")/.."
work=build/studies/edge_speed
mkdir -p "$work"
echo "kit edges corner iout_ua stress_mv"
for kit in sky130 sg13g2; do
  for scale in 0.1 0.5 1 2 1ns; do
    table=$work/${kit}_$scale.tcl
    if [ "$scale" = 1ns ]; then
      # straight 1 ns edges: each first half is 0.5 ns
      sed -E 's/(rise_a_ns|fall_a_ns|rise_b_ns|fall_b_ns) [0-9.]+/\1 1.0/g; s/(rise_a_mid_ns|fall_a_mid_ns|rise_b_mid_ns|fall_b_mid_ns) [0-9.]+/\1 0.5/g' analysis/${kit}_edges.tcl > "$table"
    else
      awk -v k="$scale" '{ for (i = 1; i <= NF; i++) if ($i ~ /_ns$/ && $(i + 1) ~ /^[0-9.]+}?$/) {
              v = $(i + 1); tail = (v ~ /}$/) ? "}" : ""; sub(/}$/, "", v); $(i + 1) = sprintf("%.4f", k * v) tail }
            print }' analysis/${kit}_edges.tcl > "$table"
    fi
    out=$(tclsh analysis/pump_sizing.tcl $kit analysis/${kit}_devices.tcl "$table" 2>&1) || { echo "$kit x$scale: pump_sizing failed: $(echo "$out" | tail -1)"; exit 1; }
    for c in ss_cold tt ff_hot; do
      i=$(echo "$out" | sed -n "s/^iout_ua_pmos_gate_edge_$c = //p")
      s=$(echo "$out" | sed -n "s/^stress_mv_pmos_gate_edge_$c = //p")
      [ -n "$i" ] && [ -n "$s" ] || { echo "$kit x$scale $c: figures missing"; exit 1; }
      echo "$kit $( [ "$scale" = 1ns ] && echo 1ns || echo x$scale ) $c $i $s"
    done
  done
done
