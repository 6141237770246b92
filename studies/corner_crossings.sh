#!/usr/bin/env bash
# Corner crossings study
set -u
cd "$(dirname "$0")/.."

usage() {
  echo "usage: bash studies/corner_crossings.sh sky130|sg13g2|all [-j N] [--bench NAME,...] [--corners NAME,...]"
  exit 2
}
[ $# -ge 1 ] || usage
kits=$1; shift
command="bash studies/corner_crossings.sh $kits${*:+ $*}"
jobs=1
benches=""
subset=""
while [ $# -gt 0 ]; do
  [ $# -ge 2 ] || usage
  case $1 in
    -j) [[ $2 =~ ^[1-9][0-9]*$ ]] || usage; jobs=$2 ;;
    --bench) benches=",$2," ;;
    --corners) subset=$2 ;;
    *) usage ;;
  esac
  shift 2
done
case $kits in
  sky130|sg13g2) ;;
  all) kits="sky130 sg13g2" ;;
  *) usage ;;
esac

# Build the layouts of the tree, so that the extracted netlists follow the cells
echo "corner_crossings: make gds"
make -s -j "$jobs" gds > /dev/null || { echo "corner_crossings: FAIL make gds"; exit 1; }

# Record the tree once, so that results written by an earlier kit do not mark it changed.
commit=$(git rev-parse --short HEAD) || { echo "corner_crossings: FAIL not in a git tree"; exit 1; }
if [ -n "$(git status --porcelain --untracked-files=no -- . ':!studies/results')" ]; then
  commit="$commit with uncommitted changes"
fi
date=$(date -u '+%Y-%m-%d %H:%M UTC')
run=$(mktemp -d) || exit 1
echo "corner_crossings: runs in $run"

# Crossing corners, from the study configurations
crossed="tt_rc_nom,ss_rc_nom,ff_rc_nom,sf_rc_nom,fs_rc_nom"
declare -A passive_set=(
  [sky130]="ss_rc_high,ff_rc_low,sf_rc_high,sf_rc_low,fs_rc_high,fs_rc_low"
  [sg13g2]="ss_rc_wcs,ff_rc_bcs,sf_rc_wcs,sf_rc_bcs,fs_rc_wcs,fs_rc_bcs"
)
declare -A supplies=([sky130]="1.14,1.26" [sg13g2]="0.855,0.945")
temps="-40,85"

# Calls of each kit: name, bench, corners, mismatch samples.
# The mismatch call crosses the locked corners that hold the offset row.
declare -A calls=(
  [sky130]="pump pump ALL 0
divider divider ALL 0
decision decision ALL 0
offset offset ALL 0
wellload wellload ALL 0
pattern pattern ALL 0
leakage leakage ALL 0
offset_mismatch offset tt,ss_cold,ff_hot 40"
  [sg13g2]="pump pump ALL 0"
)

for kit in $kits; do
  config=studies/crossings_$kit.toml
  [ -f "$config" ] || { echo "corner_crossings: FAIL $config missing"; exit 1; }
  all=${subset:-$crossed,${passive_set[$kit]}}

  # Select the calls named by --bench
  mapfile -t chosen < <(echo "${calls[$kit]}" | while read -r name rest; do
    [ -z "$benches" ] || [[ $benches == *",$name,"* ]] && echo "$name $rest"; done)
  for name in ${benches//,/ }; do
    echo "${calls[$kit]}" | grep -q "^$name " || { echo "corner_crossings: FAIL no call $name on $kit"; exit 1; }
  done
  [ ${#chosen[@]} -gt 0 ] || { echo "corner_crossings: FAIL no call chosen on $kit"; exit 1; }

  index=0
  for call in "${chosen[@]}"; do
    read -r name bench corners samples <<< "$call"
    index=$((index + 1))
    [ "$corners" = ALL ] && corners=$all
    dir=$run/$kit/$(printf '%02d' $index)_$name
    mkdir -p "$dir"
    printf 'bench=%s\ncorners=%s\nsamples=%s\ntemps=%s\nvdds=%s\nconfig=%s\n' \
      "$bench" "$corners" "$samples" "$temps" "${supplies[$kit]}" "$config" > "$dir/call.txt"
    npoints=$(( $(echo "$corners" | tr ',' '\n' | wc -l) * 4 ))
    echo "corner_crossings: $kit $index/${#chosen[@]} $name at $npoints points"

    # Run the bench at every crossing; a missed row exits 1, which the check below tells apart
    /usr/bin/time -f '%e %U %S' -o "$dir/time" \
      signoff sim "$config" "$bench" --corner "$corners" --samples "$samples" \
        --at "temp=$temps" --at "vdd=${supplies[$kit]}" -j "$jobs" --out "$dir/so" \
        > "$dir/sim.out" 2>&1 < /dev/null
    echo $? > "$dir/rc"
    echo "corner_crossings: $kit $name took $(tail -1 "$dir/time" | awk '{printf "%.0f s wall, %.0f core-seconds", $1, $2 + $3}')"

    # Read the call, or stop the study
    python3 studies/corner_crossings_table.py check "$dir" ||
      { echo "corner_crossings: FAIL $kit $name; see $dir/sim.out"; exit 1; }
  done

  # Write the table; a subset's stays in the run folder
  out=studies/results/corner_crossings_$kit.md
  [ -n "$benches$subset" ] && out=$run/corner_crossings_$kit.md
  python3 studies/corner_crossings_table.py write "$run/$kit" --kit "$kit" --command "$command" \
    --commit "$commit" --date "$date" --cores "$jobs" --out "$out" ||
    { echo "corner_crossings: FAIL $kit table"; exit 1; }
done
echo "corner_crossings: done"
