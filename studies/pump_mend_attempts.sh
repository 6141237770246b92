#!/usr/bin/env bash
# Pump mend attempts
set -u
cd "$(dirname "$0")/.."

usage() { echo "usage: bash studies/pump_mend_attempts.sh [-j N] [--commit REV] [--attempts A,B,...] [--points P,Q,...]"; exit 2; }
jobs=1
commit=f7d990b
attempts=""
points=""
while [ $# -gt 0 ]; do
  [ $# -ge 2 ] || usage
  case $1 in
    -j) [[ $2 =~ ^[1-9][0-9]*$ ]] || usage; jobs=$2 ;;
    --commit) commit=$2 ;;
    --attempts) attempts=$2 ;;
    --points) points=$2 ;;
    *) usage ;;
  esac
  shift 2
done
for tool in git make signoff ngspice python3; do
  command -v $tool >/dev/null || { echo "pump_mend_attempts: $tool is not on PATH" >&2; exit 1; }
done

# copy the pump of the commit studied and extract it
copy=$(mktemp -d)
out=$(mktemp -d)
echo "# copy of $commit in $copy"
git archive "$commit" | tar -x -C "$copy" || { echo "pump_mend_attempts: no commit $commit" >&2; exit 1; }
(cd "$copy" && make build/gds/sky130/rbb_pump.gds > build.log 2>&1) \
  || { echo "pump_mend_attempts: the pump of $commit does not build; see $copy/build.log" >&2; exit 1; }

# every corner and crossing of the pump bench on the extracted netlist
echo "# signoff sim signoff/rbbgen_sky130.toml pump --samples 0 -j $jobs"
(cd "$copy" && signoff sim signoff/rbbgen_sky130.toml pump --samples 0 -j "$jobs" --out "$out" > "$copy/sim.txt" 2>&1)
grep -q '^Not a sign-off' "$copy/sim.txt" || { echo "pump_mend_attempts: signoff sim failed; see $copy/sim.txt" >&2; exit 1; }

# each attempt edits copies of those runs' netlists
echo "# studies/pump_mend_attempts.py, $jobs at a time"
python3 studies/pump_mend_attempts.py "$out" -j "$jobs" ${attempts:+--attempts $attempts} ${points:+--points $points}
