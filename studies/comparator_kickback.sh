#!/usr/bin/env bash
# Study: comparator kickback on the divider taps
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# make a fresh work folder a run, unless WORK names one
work=${WORK:-$(mktemp -d -t sourcewell_kickback.XXXXXX)}
[ -n "$work" ] && mkdir -p "$work" || { echo "# no work folder" >&2; exit 1; }
echo "# work folder $work" >&2
jobs=${JOBS:-2}
view=""
# take --schematic first, then the corners, or ss_cold, tt and ff_hot; JOBS run at once
if [ "${1:-}" = "--schematic" ]; then view=--schematic; shift; fi
list=${*:-ss_cold tt ff_hot}

# A copy of the project, never the product, gets a copy of the divider bench in which CLK runs
# at 10 MHz and VNW stays at 1.5 VDD. The clocked figures are read over the last 1 us of 2 us.
one() {  # corner
  local c=$1 d=$work/$1 l
  rm -rf "$d"; mkdir -p "$d"
  (cd "$root" && git ls-files -z | tar --null -T - -cf -) | tar -xf - -C "$d"
  [ -d "$root/build/gds" ] && mkdir -p "$d/build" && cp -r "$root/build/gds" "$d/build/"
  # the clocked bench: CLK at 10 MHz on the comparator, VNW held, no step
  sed -e 's/^XC tapn tapd vss outp outn vdd vss rbb_comparator$/XC tapn tapd clk outp outn vdd vss rbb_comparator\nVCK clk 0 PULSE(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)/' \
      -e 's/^\.param vnwstep=20m$/.param vnwstep=0/' \
      -e 's/^\.param vddstep=20m$/.param vddstep=0/' \
      -e '/^set tapn0/,/^print tap_lag_ns/d' "$root/benches/divider.sp" |
    sed -e 's/^print ratio_err_ppm .*/let idle_mv = 1000*(v(tapn)-v(tapd))\nprint idle_mv\ntran 0.2n 2u\nlet late = time ge 1u\nlet diff = 1000*(v(tapn)-v(tapd))\nmeas tran mean_mv avg diff from=1u to=2u\nmeas tran pp_mv pp diff from=1u to=2u\nlet tapn_mv = 1000*v(tapn)\nmeas tran tapn_pp_mv pp tapn_mv from=1u to=2u/' \
    > "$d/benches/divider.sp"
  grep -q '^VCK clk 0 PULSE' "$d/benches/divider.sp" || { echo "$c EDIT FAILED"; return; }
  ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml divider $view --corner "$c" --out so > sim.out 2>&1 )
  l=$(grep -m1 "^divider $c:" "$d/sim.out") || { echo "$c FAILED (see $d/sim.out)"; return; }
  local out="$c"
  for f in idle_mv mean_mv pp_mv tapn_pp_mv; do
    out="$out $(echo "$l" | grep -oE "(^|[ ,:])$f=[^, ]+" | sed -E "s/.*$f=//")"
  done
  echo "$out $(echo "$out" | awk '{ printf "%.4g", $3 - $2 }')"
}
export -f one; export root work view
echo "# corner idle_mv clocked_mean_mv clocked_pp_mv tapn_pp_mv shift_mv (TAPN - TAPD at the taps)"
for c in $list; do echo "$c"; done |
  { while read -r c; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
    one "$c" &
  done
  wait; }
