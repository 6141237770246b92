#!/usr/bin/env bash
# Study: pump stage capacitance sweep
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# make a fresh work folder a run, unless WORK names one
work=${WORK:-$(mktemp -d -t sourcewell_cap.XXXXXX)}
[ -n "$work" ] && mkdir -p "$work" || { echo "# no work folder" >&2; exit 1; }
echo "# work folder $work" >&2
jobs=${JOBS:-2}
corners="tt ss_cold ff_hot sf fs"
# take the unit counts named on the command line, or 3 4 5; JOBS run at once
list=${*:-3 4 5}

# Each size edits a copy of the project, never the product: the number of 16 x 16 um
# cap_mim_m3_1 units of both branch capacitors. The rows that bound it are pump_iout at
# ss_cold (at least 6.9 uA) and pump_packet at ff_hot (at most 7.5 mV).
one() {  # units corner
  local u=$1 c=$2 d=$work/m$1.$2
  rm -rf "$d"; mkdir -p "$d"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$d/"
  sed -i "s/^\(XC[AB] .*cap_mim_m3_1 W=16 L=16\) m=[0-9]*/\1 m=$u/" "$d/cells/sky130/rbb_pump.spice"
  grep -q "^XCA .* m=$u\$" "$d/cells/sky130/rbb_pump.spice" || { echo "$u $c EDIT FAILED"; return; }
  ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner "$c" > sim.out 2>&1 )
  local l; l=$(grep -m1 "^pump $c:" "$d/sim.out") || { echo "$u $c FAILED (see $d/sim.out)"; return; }
  local out="$u $c"
  for f in iout_ua packet_mv eff_pct fwd_mv vout_mv; do
    out="$out $(echo "$l" | tr ',' '\n' | sed -n "s/^ *$f=//p")"
  done
  echo "$out"
}
export -f one; export root work
echo "# units corner iout_ua packet_mv eff_pct fwd_mv vout_mv"
for u in $list; do for c in $corners; do echo "$u $c"; done; done |
  { while read -r u c; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
    one "$u" "$c" &
  done
  wait; }  # wait inside the pipeline's subshell, where the jobs run
