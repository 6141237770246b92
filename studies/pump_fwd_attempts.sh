#!/usr/bin/env bash
# Study: attempts at the own row pump_fwd (fwd_mv <= 300 mV) on the rectifier's well switches.
# Each attempt edits a copy of the project (never the product) and runs the pump bench on the
# schematic at five corners with `signoff sim`. Prints one line per attempt and corner:
#   attempt corner iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv vout_mv
# Usage: bash studies/pump_fwd_attempts.sh [attempt ...]   (default: all); JOBS=2 runs in parallel.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${WORK:-/tmp/sourcewell_fwd}
jobs=${JOBS:-2}
corners="tt ss_cold ff_hot sf fs"
R=cells/rbb_rectifier.spice

# attempt name -> sed program on the rectifier (the committed design is "base")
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
)
order="base A_small_switches B_gate_driven_mw1 C_gate_driven_wide D_well_cap_vnw"
list=${*:-$order}

one() {  # attempt corner
  local a=$1 c=$2 d=$work/$1.$2
  rm -rf "$d"; mkdir -p "$d"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$d/"
  [ -n "${edit[$a]}" ] && sed -i "${edit[$a]}" "$d/$R"
  ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner "$c" > sim.out 2>&1 )
  local l; l=$(grep -m1 "^pump $c:" "$d/sim.out") || { echo "$a $c FAILED (see $d/sim.out)"; return; }
  local out="$a $c"
  for f in iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv vout_mv; do
    out="$out $(echo "$l" | tr ',' '\n' | sed -n "s/^ *$f=//p")"
  done
  echo "$out"
}
export -f one; export root work R
for a in $list; do [ -n "${edit[$a]+x}" ] || { echo "unknown attempt $a"; exit 1; }; done
echo "# attempt corner iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv vout_mv"
for a in $list; do for c in $corners; do echo "$a $c"; done; done |
  { while read -r a c; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
    one "$a" "$c" &
  done
  wait; }  # wait inside the pipeline's subshell, where the jobs run
