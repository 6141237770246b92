#!/usr/bin/env bash
# Study: strength of the pump's second driver stage (XD2P/XD2N, which drive the MIM bottom
# plates) against the own rows pump_fwd (forward bias on the first edges) and pump_stress
# (largest voltage across a switch just after an edge), with pump_iout and pump_packet beside.
# A weaker driver gives a slower bottom-plate edge, so the well switches and the refill
# switches follow the flying nodes while they move. Each size edits a copy of the project
# (never the product), starting from the cells of commit BASE (default 5e38312, before the
# driver was chosen), and runs the pump bench on the schematic at five corners with
# `signoff sim`; prints one line per size and corner:
#   pw/pnf/nw/nnf corner iout_ua packet_mv eff_pct fwd_mv stress_mv vout_mv
# Usage: bash studies/pump_driver_sweep.sh [PW/PNF/NW/NNF ...]; JOBS=2 runs in parallel.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${WORK:-/tmp/sourcewell_drv}
jobs=${JOBS:-2}
corners="tt ss_cold ff_hot sf fs"
list=${*:-12/4/6/2 3/1/1.5/1 1/1/0.5/1 0.6/1/0.42/1}
base=${BASE:-5e38312}

one() {  # size corner
  local s=$1 c=$2 d=$work/$(echo "$1" | tr / _).$2
  local pw pnf nw nnf; IFS=/ read -r pw pnf nw nnf <<< "$s"
  rm -rf "$d"; mkdir -p "$d"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$d/"
  for f in rbb_pump rbb_rectifier; do git -C "$root" show "$base:cells/$f.spice" > "$d/cells/sky130/$f.spice" || { echo "$s $c NO BASE $base"; return; }; done
  sed -i "s/^\(XD2P[AB] .*\) W=[0-9.]* nf=[0-9]*/\1 W=$pw nf=$pnf/; s/^\(XD2N[AB] .*\) W=[0-9.]* nf=[0-9]*/\1 W=$nw nf=$nnf/" "$d/cells/sky130/rbb_pump.spice"
  [ "$(grep -c "^XD2[PN][AB] .* W=\($pw nf=$pnf\|$nw nf=$nnf\) " "$d/cells/sky130/rbb_pump.spice")" = 4 ] || { echo "$s $c EDIT FAILED"; return; }
  ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner "$c" > sim.out 2>&1 )
  local l; l=$(grep -m1 "^pump $c:" "$d/sim.out") || { echo "$s $c FAILED (see $d/sim.out)"; return; }
  local out="$s $c"
  for f in iout_ua packet_mv eff_pct fwd_mv stress_mv vout_mv; do
    out="$out $(echo "$l" | tr ',' '\n' | sed -n "s/^ *$f=//p")"
  done
  echo "$out"
}
export -f one; export root work base
echo "# pw/pnf/nw/nnf corner iout_ua packet_mv eff_pct fwd_mv stress_mv vout_mv"
for s in $list; do for c in $corners; do echo "$s $c"; done; done |
  { while read -r s c; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
    one "$s" "$c" &
  done
  wait; }  # wait inside the pipeline's subshell, where the jobs run
