#!/usr/bin/env bash
# Study: cause of the SKY130 pump's forward bias
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
commit=${1:-f7d990b}
jobs=${JOBS:-3}
date=2026-12-25
probe="python3 $root/studies/pump_fwd_probe.py"
results=$root/studies/results/pump_fwd_cause.md

fail() { echo "pump_fwd_cause: $*" >&2; exit 1; }
for tool in git make signoff ngspice python3; do command -v $tool > /dev/null || fail "$tool not found"; done
studied=$(git -C "$root" rev-parse --short "$commit^{commit}") || fail "no commit $commit"
script_commit=$(git -C "$root" rev-parse --short HEAD)
git -C "$root" diff --quiet HEAD -- studies/pump_fwd_cause.sh studies/pump_fwd_probe.py || script_commit="$script_commit (with uncommitted changes)"
work=$(mktemp -d) || fail "no work folder"
echo "# work folder $work, commit $studied, $jobs jobs"

# wait for a free job slot
slot() { while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 0.5; done; }

# copy the project, with XCA or XCB halved in the schematic that the layout reads
for copy in base xca xcb; do
  mkdir -p "$work/$copy"
  git -C "$root" archive "$studied" | tar -x -C "$work/$copy" || fail "git archive into $copy"
done
for cap in xca xcb; do
  schematic=$work/$cap/cells/sky130/rbb_pump.spice
  name=${cap^^}
  sed -i -E "s/^($name .*cap_mim_m3_1 W=16 L=16) m=4\$/\1 m=2/" "$schematic"
  grep -qE "^$name .* m=2\$" "$schematic" || fail "could not halve $name"
done

# build the pump's GDS in each copy
for copy in base xca xcb; do
  echo "# build $copy"
  ( cd "$work/$copy" && make build/gds/sky130/rbb_pump.gds > "$work/$copy.make.log" 2>&1 ) || fail "build of $copy failed (see $work/$copy.make.log)"
done

# run the bench once for each point, to get its run deck and netlist
# Every call names its temperature and supply, because a corner alone also runs the range rows'
# four crossings. A missed row exits 1 and is a result here; only a call without the pump's
# figures fails the study.
mkdir -p "$work/sim"
sim() {  # name copy corner [signoff options]
  local name=$1 copy=$2 corner=$3 out; shift 3
  out=$(mktemp -d) || return 1
  echo "$out" > "$work/sim/$name.out"
  ( cd "$work/$copy" && signoff sim signoff/rbbgen_sky130.toml pump --samples 0 --corner "$corner" "$@" --out "$out" ) \
    > "$work/sim/$name.log" 2>&1
  local status=$?
  echo "# signoff sim $name: exit $status"
  [ $status -le 1 ] || echo "exit $status" > "$work/sim/$name.failed"
}
declare -A sims=(
  [sf_m40_ext]="base sf --at temp=-40 --at vdd=1.26"
  [sf_m40_sch]="base sf --at temp=-40 --at vdd=1.26 --schematic"
  [sf_cold_ext]="base sf_cold --at temp=-40 --at vdd=1.14"
  [sf_cold_sch]="base sf_cold --at temp=-40 --at vdd=1.14 --schematic"
  [ss_cold_ext]="base ss_cold --at temp=-40 --at vdd=1.14"
  [ss_cold_xca]="xca ss_cold --at temp=-40 --at vdd=1.14"
  [ss_cold_xcb]="xcb ss_cold --at temp=-40 --at vdd=1.14"
)
for name in "${!sims[@]}"; do slot; sim "$name" ${sims[$name]} & done
wait
for name in "${!sims[@]}"; do
  [ -e "$work/sim/$name.failed" ] && fail "signoff sim $name: $(cat "$work/sim/$name.failed") (see $work/sim/$name.log)"
  line=$(grep -m1 '^pump ' "$work/sim/$name.log") || fail "signoff sim $name printed no pump line (see $work/sim/$name.log)"
  folders=( "$(cat "$work/sim/$name.out")"/spec/pump/*/ )
  [ ${#folders[@]} -eq 1 ] && [ -f "${folders[0]}run.sp" ] && [ -f "${folders[0]}cells.spice" ] || fail "$name: no single run folder"
  echo "${folders[0]}" > "$work/sim/$name.dir"
  echo "bench=$name $(echo "${line#*: }" | tr -d ',')" >> "$work/bench.txt"
done

# probe one start of a copy of a run deck
mkdir -p "$work/probe"
run_probe() {  # label sim start order well-level op-gmin -- [cells edits]
  local label=$1 name=$2 start=$3 order=$4 level=$5 gmin=$6; shift 7
  local dir=$work/probe/$label run out options=()
  run=$(cat "$work/sim/$name.dir"); out=$(cat "$work/sim/$name.out")
  mkdir -p "$dir" && cp "$run/run.sp" "$run/cells.spice" "$dir/" || return 1
  if [ $# -gt 0 ]; then $probe cells "$dir/cells.spice" "$dir/edited.spice" "$@" || return 1; options+=(--cells edited.spice); fi
  [ "$order" = BA ] && options+=(--swap)
  [ "$level" != - ] && options+=(--well-ic "$level")
  [ "$gmin" != - ] && options+=(--op-gmin "$gmin")
  $probe deck "$dir/run.sp" "$dir/probe.sp" --start "$start" --data probe.txt "${options[@]}" || return 1
  ( cd "$dir" && SPICE_USERINIT_DIR=$out/spice ngspice -b probe.sp > probe.log 2>&1 ) || { echo "# $label: ngspice failed" >&2; return 1; }
  grep -qi 'error' "$dir/probe.log" && { echo "# $label: ngspice error" >&2; return 1; }
  $probe peaks "$dir/probe.txt" --label "$label" > "$dir/peaks" || return 1
  echo "# $label: $(grep -o 'worst=[^ ]* worst_mv=[^ ]*' "$dir/peaks")"
}
probes=()
queue() { probes+=("$1"); slot; run_probe "$@" & }

# junction, edge and branch from the EN-falling start
echo "# junction, edge and branch"
queue a.sf_m40.ext.fall.AB sf_m40_ext fall AB - - --
queue a.sf_m40.ext.fall.BA sf_m40_ext fall BA - - --
queue a.sf_m40.mw1.fall.AB sf_m40_ext fall AB - - -- --mw1-gate-drop 0.2
queue a.sf_m40.sch.fall.AB sf_m40_sch fall AB - - --
queue a.sf_cold.ext.fall.AB sf_cold_ext fall AB - - --
queue a.sf_cold.ext.fall.BA sf_cold_ext fall BA - - --

# extracted capacitances onto the wells, one group at a time
echo "# extracted capacitances"
for point in sf_m40 sf_cold; do
  for start in idle fall; do
    queue b.$point.sch.$start.AB ${point}_sch $start AB - - --
    queue b.$point.ext.$start.AB ${point}_ext $start AB - - --
    queue b.$point.no_vss.$start.AB ${point}_ext $start AB - - -- --remove vss
    queue b.$point.vss_half.$start.AB ${point}_ext $start AB - - -- --scale-vss 0.5
    queue b.$point.vss_double.$start.AB ${point}_ext $start AB - - -- --scale-vss 2
    queue b.$point.no_vnw.$start.AB ${point}_ext $start AB - - -- --remove vnw
    queue b.$point.no_own.$start.AB ${point}_ext $start AB - - -- --remove own
    queue b.$point.no_other.$start.AB ${point}_ext $start AB - - -- --remove other
    queue b.$point.no_well_caps.$start.AB ${point}_ext $start AB - - -- --remove vss vnw own other rest
    queue b.$point.no_wiring.$start.AB ${point}_ext $start AB - - -- --all-wiring
    queue b.$point.no_junctions.$start.AB ${point}_ext $start AB - - -- --no-junctions
    queue b.$point.no_junctions_caps.$start.AB ${point}_ext $start AB - - -- --no-junctions --remove vss vnw own other rest
  done
done
wait

# start each netlist's wells from the other's idle level
well() { sed -n 's/.* nwa_0=\([^ ]*\).*/\1/p' "$work/probe/$1/peaks"; }
for point in sf_m40 sf_cold; do
  sch=$(well b.$point.sch.idle.AB); ext=$(well b.$point.ext.idle.AB)
  [ -n "$sch" ] && [ -n "$ext" ] || fail "$point: no idle well level"
  queue b.$point.ext_sch_wells.idle.AB ${point}_ext idle AB "$sch" - --
  queue b.$point.sch_ext_wells.idle.AB ${point}_sch idle AB "$ext" - --
done

# solve the idle point with a smaller gmin
# At -40 C the idle flying nodes and wells float on currents of picoamperes, of the order of
# ngspice's default gmin (1e-12 S on every junction), so their idle levels move with it.
for point in sf_m40 sf_cold; do
  queue b.$point.sch_gmin.idle.AB ${point}_sch idle AB - 1e-15 --
  queue b.$point.ext_gmin.idle.AB ${point}_ext idle AB - 1e-15 --
done

# XCA or XCB halved at ss_cold, both phase orders
echo "# halved stage capacitor"
for variant in ext xca xcb; do
  for start in idle fall; do
    for order in AB BA; do queue c.ss_cold.$variant.$start.$order ss_cold_$variant $start $order - - --; done
  done
done
wait

# collect and report
for label in "${probes[@]}"; do
  [ -s "$work/probe/$label/peaks" ] || fail "probe $label failed (see $work/probe/$label)"
  cat "$work/probe/$label/peaks"
done > "$work/peaks.txt"
times > "$work/times.txt"
read -r _ _ child_user child_sys < <(tr '\n' ' ' < "$work/times.txt")
seconds() { echo "$1" | awk -F'[ms]' '{ print $1 * 60 + $2 }'; }
cost=$(awk -v u="$(seconds "$child_user")" -v s="$(seconds "$child_sys")" 'BEGIN { printf "%.0f", u + s }')
$probe groups "$(cat "$work/sim/sf_m40_ext.dir")cells.spice" > "$work/groups.txt" || fail "no capacitor groups"
$probe report "$work/peaks.txt" "$work/bench.txt" "$work/groups.txt" --commit "$studied" --script-commit "$script_commit" \
  --date "$date" --cost "$cost" --jobs "$jobs" --command "JOBS=$jobs bash studies/pump_fwd_cause.sh $commit" > "$work/report.md" \
  || fail "report failed"
cat "$work/report.md"
cp "$work/report.md" "$results"
echo "# wrote studies/results/pump_fwd_cause.md, $cost core-seconds"
