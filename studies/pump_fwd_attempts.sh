#!/usr/bin/env bash
# Study: pump_fwd attempts on the well switches
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# make a fresh work folder a run, unless WORK names one
work=${WORK:-$(mktemp -d -t sourcewell_fwd.XXXXXX)}
[ -n "$work" ] && mkdir -p "$work" || { echo "# no work folder" >&2; exit 1; }
echo "# work folder $work" >&2
jobs=${JOBS:-2}
corners="tt ss_cold ff_hot sf fs"
R=cells/sky130/rbb_rectifier.spice
P=cells/sky130/rbb_pump.spice
# the same cells as BASE holds them, before the move into cells/sky130/
RB=cells/rbb_rectifier.spice
PB=cells/rbb_pump.spice
# Each attempt edits a copy of the project, never the product, and starts from the cells of
# commit BASE (by default 5e38312, with well switches W=2 and the second driver W=12/6), so
# that the edits below apply whatever the committed design is now. Attempt J was taken into
# the design, with the second driver drawn as W=3 nf=2 and W=1.5 nf=1.
base=${BASE:-5e38312}
# the slower bottom-plate edge of studies/pump_driver_sweep.sh (second driver W=3 and 1.5)
SLOW='s/^\(XD2P[AB] .*\) W=12 nf=4/\1 W=3 nf=1/; s/^\(XD2N[AB] .*\) W=6 nf=2/\1 W=1.5 nf=1/'
SLOWER='s/^\(XD2P[AB] .*\) W=12 nf=4/\1 W=2 nf=1/; s/^\(XD2N[AB] .*\) W=6 nf=2/\1 W=1 nf=1/'

# attempt name -> sed program on the rectifier (the cells of BASE are "base")
declare -A edit=(
  [base]=''
  # A: smaller well switches, less well and junction capacitance to swing
  [A_small_switches]='s/^XMW1 \(.*\) W=2 /XMW1 \1 W=0.84 /; s/^XMW2 \(.*\) W=2 /XMW2 \1 W=0.84 /'
  # B: MW1 gate-driven by the other flying node instead of VNW
  [B_gate_driven_mw1]='s/^XMW1 NW VNW FLY NW/XMW1 NW GATE FLY NW/'
  # C: B, with both switches twice as wide
  [C_gate_driven_wide]='s/^XMW1 NW VNW FLY NW/XMW1 NW GATE FLY NW/; s/^XMW1 \(.*\) W=2 /XMW1 \1 W=4 /; s/^XMW2 \(.*\) W=2 /XMW2 \1 W=4 /'
  # D: 200 fF from the well to VNW, to hold the well up while the flying node swings
  [D_well_cap_vnw]='s/^\.ends/XCW NW VNW sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\n.ends/'
  # E: the slower edge alone (the rectifier as committed)
  [E_slow_edge]=''
  # F: the slower edge, both well switches four times as wide, so the well follows the lift
  [F_slow_edge_wide_switches]='s/^XMW1 \(.*\) W=2 nf=1/XMW1 \1 W=8 nf=2/; s/^XMW2 \(.*\) W=2 nf=1/XMW2 \1 W=8 nf=2/'
  # G: the slower edge and MW1 gate-driven by the other flying node, four times as wide
  [G_slow_edge_gate_driven_wide]='s/^XMW1 NW VNW FLY NW/XMW1 NW GATE FLY NW/; s/^XMW1 \(.*\) W=2 nf=1/XMW1 \1 W=8 nf=2/; s/^XMW2 \(.*\) W=2 nf=1/XMW2 \1 W=8 nf=2/'
  # H: the slower edge, well switches eight times as wide
  [H_slow_edge_wider_switches]='s/^XMW1 \(.*\) W=2 nf=1/XMW1 \1 W=16 nf=4/; s/^XMW2 \(.*\) W=2 nf=1/XMW2 \1 W=16 nf=4/'
  # I: a slower edge still (second driver W=2 and 1), well switches as in F
  [I_slower_edge_wide_switches]='s/^XMW1 \(.*\) W=2 nf=1/XMW1 \1 W=8 nf=2/; s/^XMW2 \(.*\) W=2 nf=1/XMW2 \1 W=8 nf=2/'
  # J: the slower edge, well switches sixteen times as wide
  [J_slow_edge_widest_switches]='s/^XMW1 \(.*\) W=2 nf=1/XMW1 \1 W=32 nf=8/; s/^XMW2 \(.*\) W=2 nf=1/XMW2 \1 W=32 nf=8/'
  # K: the slower edge still, well switches as in H
  [K_slower_edge_wider_switches]='s/^XMW1 \(.*\) W=2 nf=1/XMW1 \1 W=16 nf=4/; s/^XMW2 \(.*\) W=2 nf=1/XMW2 \1 W=16 nf=4/'
)
# attempts that also slow the edge in the pump
declare -A pedit=([E_slow_edge]="$SLOW" [F_slow_edge_wide_switches]="$SLOW" [G_slow_edge_gate_driven_wide]="$SLOW"
  [H_slow_edge_wider_switches]="$SLOW" [I_slower_edge_wide_switches]="$SLOWER"
  [J_slow_edge_widest_switches]="$SLOW" [K_slower_edge_wider_switches]="$SLOWER")
order="base A_small_switches B_gate_driven_mw1 C_gate_driven_wide D_well_cap_vnw E_slow_edge F_slow_edge_wide_switches G_slow_edge_gate_driven_wide H_slow_edge_wider_switches I_slower_edge_wide_switches J_slow_edge_widest_switches K_slower_edge_wider_switches"
# take the attempts named on the command line, or all; JOBS run at once
list=${*:-$order}

one() {  # attempt corner
  local a=$1 c=$2 d=$work/$1.$2
  rm -rf "$d"; mkdir -p "$d"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$d/"
  git -C "$root" show "$base:$RB" > "$d/$R" && git -C "$root" show "$base:$PB" > "$d/$P" || { echo "$a $c NO BASE $base"; return; }
  # an edit that changes nothing is a broken attempt, not a result
  if [ -n "${edit[$a]}" ]; then cp "$d/$R" "$d/r.orig"; sed -i "${edit[$a]}" "$d/$R"; cmp -s "$d/$R" "$d/r.orig" && { echo "$a $c EDIT FAILED"; return; }; fi
  if [ -n "${pedit[$a]:-}" ]; then cp "$d/$P" "$d/p.orig"; sed -i "${pedit[$a]}" "$d/$P"; cmp -s "$d/$P" "$d/p.orig" && { echo "$a $c EDIT FAILED"; return; }; fi
  ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner "$c" > sim.out 2>&1 )
  local l; l=$(grep -m1 "^pump $c:" "$d/sim.out") || { echo "$a $c FAILED (see $d/sim.out)"; return; }
  local out="$a $c"
  for f in iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv vout_mv stress_mv; do
    out="$out $(echo "$l" | tr ',' '\n' | sed -n "s/^ *$f=//p")"
  done
  echo "$out"
}
export -f one; export root work R P base
for a in $list; do [ -n "${edit[$a]+x}" ] || { echo "unknown attempt $a"; exit 1; }; done
echo "# attempt corner iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv vout_mv stress_mv"
for a in $list; do for c in $corners; do echo "$a $c"; done; done |
  { while read -r a c; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
    one "$a" "$c" &
  done
  wait; }  # wait inside the pipeline's subshell, where the jobs run
