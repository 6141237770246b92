#!/usr/bin/env bash
# Study: divider unit width and compensation
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# make a fresh work folder a run, unless WORK names one
work=${WORK:-$(mktemp -d -t sourcewell_divider.XXXXXX)}
[ -n "$work" ] && mkdir -p "$work" || { echo "# no work folder" >&2; exit 1; }
echo "# work folder $work" >&2
jobs=${JOBS:-2}
# take the variants named on the command line, or all; JOBS run at once
list=${*:-A_w0p69_c4 B_w1p41_c4 C_w1p41_c6 D_built}

# Each variant edits a copy of the project, never the product. The divider bench runs with the
# comparator on the taps: the ratio's sigma over 40 mismatch samples at tt, and the VNW tap's
# lag at three corners.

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
