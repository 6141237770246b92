#!/usr/bin/env bash
# Study: pump second driver strength
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# make a fresh work folder a run, unless WORK names one
work=${WORK:-$(mktemp -d -t sourcewell_drv.XXXXXX)}
[ -n "$work" ] && mkdir -p "$work" || { echo "# no work folder" >&2; exit 1; }
echo "# work folder $work" >&2
jobs=${JOBS:-2}
corners="tt ss_cold ff_hot sf fs"
# take the sizes PW/PNF/NW/NNF named on the command line, or these four; JOBS run at once
list=${*:-12/4/6/2 3/1/1.5/1 1/1/0.5/1 0.6/1/0.42/1}

# The second driver (XD2P, XD2N) drives the MIM bottom plates. A weaker one gives a slower edge,
# so the well switches and the refill switches follow the flying nodes while they move. Each
# size edits a copy of the project, never the product, starting from the cells of commit BASE
# (by default 5e38312, before the driver was chosen).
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
