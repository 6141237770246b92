#!/usr/bin/env bash
# Drive edges of the pump
set -u
cd "$(dirname "$0")/.."
usage="usage: bash analysis/measure_edges.sh sky130|sg13g2
       bash analysis/measure_edges.sh --held RUN_OUT CORNER COPY_DIR"
die() { echo "measure_edges: $1" >&2; exit 1; }
is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }
figures="iout_a va_low vb_low va_stop vb_stop rise_a fall_a rise_b fall_b rise_a_mid fall_a_mid rise_b_mid fall_b_mid"

# Copy a pump bench run (signoff sim --out RUN_OUT) with the held run alone at a 20 ps step, for
# the sub-ns falls, and print its figures as name = value (A, V, s). PHA rises at 2.9 us (A
# lifted, B falls) and PHB at 2.95 us; a level is read 0.1 ns before the next edge. Each edge
# gives its 10 % to 90 % time and, as *_mid, its first half (10 % to 50 % rising, 90 % to 50 %
# falling), because a lifting plate runs fast to well past 50 % and then slowly while the
# transfer current loads its driver.
held_copy() {
  local out=$1 c=$2 copy=$3 rundir f vdd v10 v50 v90 n v
  # the run folder is named by the corner, and by its point where one was given
  rundir=$(find "$out/spec/pump" -mindepth 1 -maxdepth 1 -type d \( -name "$c" -o -name "${c}_*" \) 2>/dev/null)
  [ "$(echo "$rundir" | grep -c .)" -eq 1 ] || die "$c: no single run folder of $c under $out/spec/pump"
  for tool in ngspice awk; do command -v $tool >/dev/null || die "$tool is not on PATH"; done
  for f in "$rundir/run.sp" "$rundir/cells.spice" "$out/spice/.spiceinit"; do
    [ -r "$f" ] || die "$c: $f missing"
  done
  grep -qx '.param rhold=1e12' "$rundir/run.sp" && [ "$(grep -cx '.control' "$rundir/run.sp")" -eq 1 ] \
    && grep -qx '.param vstart={vdd}' "$rundir/run.sp" \
    && grep -qx '.param ic_fa={vdd} ic_fb={vdd} ic_nwa={vdd} ic_nwb={vdd}' "$rundir/run.sp" \
    || die "$c: the run deck has no single .control block, or lacks the start parameters of the bench"
  vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$rundir/run.sp" | sort -u)
  [ "$(echo "$vdd" | grep -c .)" -eq 1 ] && is_num "$vdd" || die "$c: no single '.param vdd=' in the run deck"
  v10=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.1 * v }')
  v50=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.5 * v }')
  v90=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.9 * v }')

  rm -rf "$copy"; mkdir -p "$copy"
  cp "$rundir/cells.spice" "$copy/"; cp "$out/spice/.spiceinit" "$copy/.spiceinit"
  awk -v lo="$v10" -v mid="$v50" -v hi="$v90" '/^\.control$/ { skip = 1
        print "* copy of the run deck by analysis/measure_edges.sh: the held run with level and edge measures"
        print ".control"
        print "set noaskquit"
        print "tran 0.02n 3u 2.8u 0.02n"
        print "meas tran iout_a avg i(vm) from=2.8u to=3u"
        print "meas tran va_low find v(xp.fa) at=2.9999u"
        print "meas tran vb_low find v(xp.fb) at=2.9499u"
        print "meas tran va_stop find v(xp.fa) at=2.9499u"
        print "meas tran vb_stop find v(xp.fb) at=2.9999u"
        print "meas tran rise_a trig v(xp.ba) val=" lo " rise=1 td=2.9u targ v(xp.ba) val=" hi " rise=1 td=2.9u"
        print "meas tran fall_b trig v(xp.bb) val=" hi " fall=1 td=2.9u targ v(xp.bb) val=" lo " fall=1 td=2.9u"
        print "meas tran rise_b trig v(xp.bb) val=" lo " rise=1 td=2.95u targ v(xp.bb) val=" hi " rise=1 td=2.95u"
        print "meas tran fall_a trig v(xp.ba) val=" hi " fall=1 td=2.95u targ v(xp.ba) val=" lo " fall=1 td=2.95u"
        print "meas tran rise_a_mid trig v(xp.ba) val=" lo " rise=1 td=2.9u targ v(xp.ba) val=" mid " rise=1 td=2.9u"
        print "meas tran fall_b_mid trig v(xp.bb) val=" hi " fall=1 td=2.9u targ v(xp.bb) val=" mid " fall=1 td=2.9u"
        print "meas tran rise_b_mid trig v(xp.bb) val=" lo " rise=1 td=2.95u targ v(xp.bb) val=" mid " rise=1 td=2.95u"
        print "meas tran fall_a_mid trig v(xp.ba) val=" hi " fall=1 td=2.95u targ v(xp.ba) val=" mid " fall=1 td=2.95u"
        print ".endc"
        next }
      /^\.endc$/ { skip = 0; next }
      !skip { print }' "$rundir/run.sp" | sed 's/^\.param rhold=1e12$/.param rhold=1/
        s/^\.param vstart={vdd}$/.param vstart={vhold}/
        s/^\.param ic_fa={vdd} ic_fb={vdd} ic_nwa={vdd} ic_nwb={vdd}$/.param ic_fa={vdd} ic_fb={vdd} ic_nwa={vhold} ic_nwb={vhold}/' > "$copy/held.sp"
  (cd "$copy" && ngspice -b held.sp > held.log 2>&1) || die "$c: ngspice failed; see $copy/held.log"

  for n in $figures; do
    v=$(awk -v n="$n" '$1 == n && $2 == "=" { print $3 }' "$copy/held.log")
    [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v" || die "$c: $n missing or unparsed ('$v'); see $copy/held.log"
    echo "$n = $v"
  done
}

if [ "${1:-}" = --held ]; then
  [ $# -eq 4 ] || { echo "$usage" >&2; exit 2; }
  held_copy "$2" "$3" "$4"
  exit 0
fi
kit=${1:-}
case "$kit" in
  sky130|sg13g2) [ $# -eq 1 ] || { echo "$usage" >&2; exit 2; } ;;
  *) echo "$usage" >&2; exit 2 ;;
esac
command -v signoff >/dev/null || die "signoff is not on PATH"

# Simulate each corner, copy the held run and keep its four edges
corners="tt ss_cold ff_hot"
work=build/analysis/edges_$kit
rm -rf "$work"; mkdir -p "$work"
table=""
for c in $corners; do
  echo "measure_edges: $kit $c"
  point=$(python3 benches/corner_point.py signoff/rbbgen_$kit.toml $c) || die "$c: no point"
  signoff sim signoff/rbbgen_$kit.toml pump --schematic --corner $c --samples 0 $point --out "$work/$c" > "$work/$c.sim.txt" 2>&1
  grep -q 'SIGNOFF ERROR' "$work/$c.sim.txt" && die "$c: $(grep 'SIGNOFF ERROR' "$work/$c.sim.txt")"
  figs=$(held_copy "$work/$c" $c "$work/$c.held") || exit 1
  entry=""
  for n in rise_a fall_a rise_b fall_b rise_a_mid fall_a_mid rise_b_mid fall_b_mid; do
    v=$(echo "$figs" | awk -v n="$n" '$1 == n { print $3 }')
    ns=$(awk -v s="$v" 'BEGIN { printf "%.4f", 1e9 * s }')
    awk -v x="$ns" 'BEGIN { exit !(x > 0) }' || die "$c: $n = $ns ns is not positive"
    entry="$entry ${n}_ns $ns"
  done
  table="${table}dict set ${kit}_edges $c {${entry# }}
"
done

# Write the table with the run that made it
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
git diff --quiet HEAD -- cells/$kit benches/pump.sp analysis/measure_edges.sh 2>/dev/null || commit="$commit, with the cells, bench or this script changed since"
{
  echo "# Generated by analysis/measure_edges.sh $kit; do not edit. Rerun it to refresh."
  echo "# Run: signoff sim signoff/rbbgen_$kit.toml pump --schematic at $corners, held run alone at a"
  echo "# 20 ps step, commit $commit, $(date +%Y-%m-%d), $(ngspice -v 2>/dev/null | grep -oE 'ngspice-[0-9]+' | head -1)."
  echo "# Read by analysis/pump_sizing.tcl. 10 % to 90 % of VDD, ns: rise_a is branch A's plate lifting"
  echo "# while fall_b is branch B's falling, rise_b and fall_a the other half period. *_mid: the same"
  echo "# edge's first half, 10 % to 50 % rising and 90 % to 50 % falling."
  echo
  echo "set ${kit}_edges [dict create]"
  printf '%s' "$table"
} > analysis/${kit}_edges.tcl
echo "measure_edges: wrote analysis/${kit}_edges.tcl"
