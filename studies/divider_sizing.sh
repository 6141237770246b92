#!/usr/bin/env bash
# Study: divider unit width and compensation
# Each variant edits a copy of the project (never the product) and runs the divider bench,
# with the comparator on the taps, on the schematic: the ratio's sigma over 40 mismatch
# samples at tt, and the VNW tap's lag at three corners.
# Usage: bash studies/divider_sizing.sh [variant ...]; JOBS=2 runs two at a time.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${WORK:-/tmp/sourcewell_divider}
jobs=${JOBS:-2}
list=${*:-A_w0p69_c4 B_w1p41_c4 C_w1p41_c6 D_built}

# edit VARIANT DIR: the variant's units and capacitors in DIR's schematic
edit() {
  local f=$2/cells/sky130/rbb_divider.spice
  case $1 in
    A_w0p69_c4) sed -i -E 's/res_xhigh_po_1p41 L=169.25/res_xhigh_po_0p69 L=86.25/; s/W=6 L=6/W=4 L=4/; s/^(XCNB .* m=)6/\18/; s/^(XCDT .* m=)20/\110/' "$f" ;;
    B_w1p41_c4) sed -i -E 's/W=6 L=6/W=4 L=4/; s/^(XCNB .* m=)6/\18/; s/^(XCDT .* m=)20/\110/' "$f" ;;
    C_w1p41_c6) sed -i -E 's/^(XCNB .* m=)6/\18/; s/^(XCDT .* m=)20/\110/' "$f" ;;
    D_built) ;;
    *) return 1 ;;
  esac
}

one() {  # variant
  local v=$1 d=$work/$1 l c
  rm -rf "$d"; mkdir -p "$d"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$d/"
  edit "$v" "$d" || { echo "$v EDIT FAILED"; return; }
  ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml divider --schematic --corner tt --samples 40 --out so_mc > mc.out 2>&1 )
  l=$(grep -m1 "^divider tt mismatch:" "$d/mc.out") || { echo "$v FAILED (see $d/mc.out)"; return; }
  local sigma; sigma=$(echo "$l" | sed -n 's/.*ratio_err_ppm=[^(]*(sigma \([^)]*\)).*/\1/p')
  local out="$v $sigma"
  for c in ss_cold tt ff_hot; do
    ( cd "$d" && signoff sim signoff/rbbgen_sky130.toml divider --schematic --corner "$c" --out so_$c > $c.out 2>&1 )
    l=$(grep -m1 "^divider $c:" "$d/$c.out") || { out="$out FAILED"; continue; }
    out="$out $(echo "$l" | tr ',' '\n' | sed -n 's/^ *tap_lag_ns=//p')"
  done
  echo "$out"
}
export -f one edit; export root work
echo "# variant ratio_sigma_ppm(tt, 40 samples) tap_lag_ns(ss_cold) tap_lag_ns(tt) tap_lag_ns(ff_hot)"
for v in $list; do echo "$v"; done |
  { while read -r v; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
    one "$v" &
  done
  wait; }
