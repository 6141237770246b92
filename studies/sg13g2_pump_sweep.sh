#!/usr/bin/env bash
# SG13G2 pump sizing sweep
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${WORK:-$root/build/studies/sg13g2_pump_sweep}
jobs=${JOBS:-3}
# Start every case from the cells of BASE, not from the product, so that a size left out of a
# case is the first guess and old results stay comparable once the product changes.
base=${BASE:-f575fb4}
corners=${CORNERS:-tt ss_cold ff_hot sf fs}
P=cells/sg13g2/rbb_pump.spice
R=cells/sg13g2/rbb_rectifier.spice
[ $# -gt 0 ] || { echo "usage: $0 CASE ...  (CASE such as cap=4,capa=2,mo=16/8,mw=24/6,mn=16/8,d2p=3/2,d2n=1.5/1 or base; widths in um / fingers)"; exit 2; }

# check that a device can be drawn: finger width at least 0.5 um on a 10 nm grid
drawable() {  # width fingers
  awk -v w="$1" -v n="$2" 'BEGIN { f = w / n; c = f * 100;
    exit !(n >= 1 && n == int(n) && f >= 0.5 - 1e-9 && (c - int(c + 0.5))^2 < 1e-12) }'
}

# set width and fingers on the instances matching PATTERN in FILE
resize() {  # file pattern width/fingers
  local w=${3%/*} n=${3#*/}
  drawable "$w" "$n" || return 1
  sed -i -E "s/^($2 .* )w=[0-9.]+u l=0\.13u ng=[0-9]+ /\1w=${w}u l=0.13u ng=$n /" "$1"
  [ "$(grep -cE "^$2 .* w=${w}u l=0\.13u ng=$n " "$1")" = "$(grep -cE "^$2 " "$1")" ]
}

# apply one case to the copy in DIR
apply() {  # case dir
  local kv key value
  for kv in ${1//,/ }; do
    key=${kv%%=*} value=${kv#*=}
    case $key in
      # units of 16 x 16 um on both branches, or on XCA alone
      cap)  sed -i -E "s/^(XC[AB] .*cap_cmim w=16u l=16u) m=[0-9]+/\1 m=$value/" "$2/$P"
            [ "$(grep -cE "^XC[AB] .* m=$value\$" "$2/$P")" = 2 ] || return 1 ;;
      capa) sed -i -E "s/^(XCA .*cap_cmim w=16u l=16u) m=[0-9]+/\1 m=$value/" "$2/$P"
            grep -qE "^XCA .* m=$value\$" "$2/$P" || return 1 ;;
      # switches and drivers, width / fingers
      mo)   resize "$2/$R" XMO "$value" || return 1 ;;
      mw)   resize "$2/$R" "XMW[12]" "$value" || return 1 ;;
      mn)   resize "$2/$P" "XMN[AB]" "$value" || return 1 ;;
      d1p)  resize "$2/$P" "XD1P[AB]" "$value" || return 1 ;;
      d1n)  resize "$2/$P" "XD1N[AB]" "$value" || return 1 ;;
      d2p)  resize "$2/$P" "XD2P[AB]" "$value" || return 1 ;;
      d2n)  resize "$2/$P" "XD2N[AB]" "$value" || return 1 ;;
      base) ;;
      *)    return 1 ;;
    esac
  done
}

# run one case at one corner and print its line
one() {  # case corner
  local s=$1 c=$2 d=$work/$(echo "$1" | tr ',/=' '_+.').$2 l out f v
  rm -rf "$d"; mkdir -p "$d"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$d/"
  git -C "$root" show "$base:$P" > "$d/$P" 2>/dev/null && git -C "$root" show "$base:$R" > "$d/$R" 2>/dev/null || { echo "$s $c NO BASE $base"; return; }
  apply "$s" "$d" || { echo "$s $c EDIT FAILED OR UNDRAWABLE"; return; }
  ( cd "$d" && signoff sim signoff/rbbgen_sg13g2.toml pump --schematic --corner "$c" --samples 0 --out so > sim.out 2>&1 )
  l=$(grep -m1 "^pump $c:" "$d/sim.out") || { echo "$s $c FAILED (see $d/sim.out)"; return; }
  out="$s $c"
  for f in iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv stress_mv vout_mv; do
    v=$(echo "$l" | tr ',' '\n' | sed -n "s/^ *$f=//p")
    [ -n "$v" ] || { echo "$s $c FAILED, no $f (see $d/sim.out)"; return; }
    out="$out $v"
  done
  echo "$out"
}

export -f drawable resize apply one
export root work base P R
mkdir -p "$work"
echo "# case corner iout_ua packet_mv eff_pct fwd_mv fwd_open_mv fwd_held_mv stress_mv vout_mv"
for s in "$@"; do for c in $corners; do echo "$s $c"; done; done |
  { while read -r s c; do
      while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
      one "$s" "$c" &
    done
    wait; } | tee "$work/lines"

# fail the study if any case did not give its figures
if grep -qE " (FAILED|NO BASE|EDIT FAILED)" "$work/lines"; then
  echo "sg13g2_pump_sweep: $(grep -cE " (FAILED|NO BASE|EDIT FAILED)" "$work/lines") case and corner runs gave no figures"
  exit 1
fi
