#!/usr/bin/env bash
# Each planted fault (tests/faults/*.patch) must apply to the product exactly, with no fuzz and
# no offset: a patch whose context has drifted may still apply, but to a place nobody chose.
# Prints "PASS/FAIL fault_applies_NAME"; one self-check: a patch with one stale context line
# must be refused by the same test.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
failed=0
exact() {  # patch-file: applies to a scratch copy of the tracked tree with no fuzz and no offset
  local d=$tmp/tree out
  rm -rf "$d"; mkdir -p "$d"
  git -C "$root" ls-files | (cd "$root" && tar -cf - -T -) | (cd "$d" && tar -xf -) || return 2
  out=$(cd "$d" && patch -p1 --fuzz=0 --dry-run < "$1" 2>&1) || return 1
  ! echo "$out" | grep -qiE 'fuzz|offset|hunk .* failed'
}
command -v patch >/dev/null || { echo "FAIL fault_setup: patch is missing"; exit 1; }
n=0
for p in "$root"/tests/faults/*.patch; do
  [ -f "$p" ] || continue
  n=$((n+1)); name=$(basename "$p" .patch)
  if head -3 "$p" | grep -q 'deliberate test bug' && exact "$p"; then echo "PASS fault_applies_$name"; else echo "FAIL fault_applies_$name"; failed=1; fi
done
[ $n -gt 0 ] || { echo "FAIL fault_none_found"; exit 1; }
# self-check: the first patch with one context line changed must be refused
first=$(ls "$root"/tests/faults/*.patch | head -1)
awk 'BEGIN{d=0} /^@@/{h=1} h && /^ / && !d {print " stale context line"; d=1; next} {print}' "$first" > "$tmp/stale.patch"
if exact "$tmp/stale.patch"; then echo "FAIL fault_stale_context_refused"; failed=1; else echo "PASS fault_stale_context_refused"; fi
exit $failed
