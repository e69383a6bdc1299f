#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: segment_route.sh PATH_TO_aslew}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

command -v openroad >/dev/null || { echo "segment_route: openroad is not on PATH" >&2; exit 1; }
"$aslew" segment --weight 16 -o "$work/asseg_w16.gds" || exit 1

# the block's LEF as a block flow reads it: its pins reached and routed with no violation
(cd "$work" && SEGMENT_LEF=$work/asseg_w16.lef CASE=$root/tests/cases/segment \
  openroad -exit -no_init "$root/tests/cases/segment/route.tcl") >"$work/route.log" 2>&1
status=$?
grep '^segment_route:' "$work/route.log"
if ((status != 0)); then
  tail -n 20 "$work/route.log"
  echo "segment_route: openroad exited with status $status"
  exit 1
fi
grep -q '^segment_route: 0 violations after detailed routing$' "$work/route.log" || { echo "segment_route: violations remain"; exit 1; }
for net in d e pad; do
  grep -q "^segment_route: net $net routed$" "$work/route.log" || { echo "segment_route: net $net is not routed"; exit 1; }
done
exit 0
