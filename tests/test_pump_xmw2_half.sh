#!/usr/bin/env bash
# Pump bench with a halved SG13G2 well switch
set -u
cd "$(dirname "$0")/.."

root=$(pwd)
patch_file=tests/cases/rectifier_xmw2_half_sg13g2.patch
config=signoff/rbbgen_sg13g2.toml
corners="tt ss_cold ff_hot sf fs"
figures="iout_ua packet_mv fwd_mv stress_mv eff_pct fwd_worst_mv stress_worst_mv vnw_start_mv settle_err_pct vout_mv"
cases="xmw2_half_patch_applies"
for c in $corners; do cases="$cases xmw2_half_figures_$c"; done
cases="$cases xmw2_half_caught"

failed=0
verdict() { if [ "$2" = ok ]; then echo "PASS $1"; else echo "FAIL $1"; failed=1; fi; }
fail_all() {
    echo "# $1"
    for c in $cases; do echo "FAIL $c"; done
    exit 1
}
is_num() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }

for tool in signoff patch make magic klayout python3; do
    command -v $tool > /dev/null || fail_all "$tool is not on PATH"
done
mkdir -p build/tests
work=$(mktemp -d "$root/build/tests/pump_xmw2_half.XXXXXX") || fail_all "mktemp failed under build/tests"
trap 'rm -rf "$work"' EXIT

# copy the tracked tree and plant the halved switch
echo "# copying the project and applying $patch_file"
tree=$work/tree
mkdir -p "$tree"
git ls-files | tar -cf - -T - | (cd "$tree" && tar -xf -) || fail_all "the project could not be copied"
if (cd "$tree" && patch -p1 --fuzz=0 < "$root/$patch_file" > "$work/patch.log" 2>&1) \
    && ! grep -qiE 'fuzz|offset' "$work/patch.log" \
    && grep -q '^XMW2 NW FLY VNW NW sg13_lv_pmos w=12u ' "$tree/cells/sg13g2/rbb_rectifier.spice"; then
    verdict xmw2_half_patch_applies ok
else
    verdict xmw2_half_patch_applies no
    sed 's/^/#   /' "$work/patch.log"
    for c in $corners; do verdict xmw2_half_figures_$c no; done
    verdict xmw2_half_caught no
    exit 1
fi

# build the faulted pump; its layout reads the device sizes from the schematic
# The layout checks are left out: the copy is built only to be extracted.
echo "# building the SG13G2 pump of the copy"
(cd "$tree" && make CHECK_LAYOUT=": " CHECK_SG13G2=": " build/gds/sg13g2/rbb_pump.gds > "$work/build.log" 2>&1) \
    || { tail -5 "$work/build.log"; fail_all "the faulted pump did not build"; }

# Run the five corners in one call of a configuration without the range rows, which would add
# their sweep, so that the copy is extracted once.
python3 - "$tree/$config" "$tree/signoff/xmw2_half.toml" <<'PY' || fail_all "the configuration could not be copied"
import re, sys
text = open(sys.argv[1]).read()
blocks = re.split(r"\n(?=\[\[)", text)
kept = [b for b in blocks if not (b.startswith("[[spec]]") and re.search(r"^at = ", b, re.M))]
if len(kept) == len(blocks):
    sys.exit("no range row found")
open(sys.argv[2], "w").write("\n".join(kept) + "\n")
PY
echo "# pump bench on the extracted copy at $corners"
log=$work/sim.txt
(cd "$tree" && signoff sim signoff/xmw2_half.toml pump --corner "$(echo $corners | tr ' ' ,)" --samples 0 -j 1 --out "$work/sim" > "$log" 2>&1)
grep -q 'SIGNOFF ERROR' "$log" && { tail -3 "$log" | sed 's/^/#   /'; }

# every corner's run log must hold every figure; signoff's figure line shows only the first 30
for c in $corners; do
    runlog=$work/sim/spec/pump/$c/run.log
    ok=ok
    if grep -q 'SIGNOFF ERROR' "$log" || [ ! -s "$runlog" ]; then
        echo "# $c: no run log"
        ok=no
    else
        shown=""
        for f in $figures; do
            v=$(awk -v f="$f" '$1 == f && $2 == "=" { print $3 }' "$runlog")
            if [ "$(echo "$v" | grep -c .)" -eq 1 ] && is_num "$v"; then
                shown="$shown $f=$v"
            else
                echo "# $c: $f missing or not a number ('$v')"
                ok=no
            fi
        done
        echo "# $c:$shown"
    fi
    verdict xmw2_half_figures_$c $ok
done
missed=$(sed -n "s/^row \([a-z_0-9]*\), missed: \(.*\)$/# missed: \1 \2/p" "$log")

# report the rows that the fault breaks; none means the fault passes unseen
echo "# rows that the halved XMW2 fails:"
[ -n "$missed" ] && echo "$missed" || echo "#   none"
if [ -n "$missed" ]; then
    verdict xmw2_half_caught ok
else
    verdict xmw2_half_caught no
fi
exit $failed
