#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: segment_keepout.sh PATH_TO_aslew}
aslew=$(cd "$(dirname "$aslew")" && pwd)/$(basename "$aslew")
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

if [[ -z ${PYTHON_EXE:-} ]]; then
  echo "segment_keepout: PYTHON_EXE is not set; it names the Python with the klayout module" >&2
  exit 1
fi

failures=0
report() {
  printf 'segment_keepout: %-44s %s\n' "$1" "$2"
  [[ $2 == ok* ]] || failures=$((failures + 1))
}

"$aslew" segment --weight 4 -o "$work/asseg_w4.gds" || { report "build asseg_w4" failed; exit 1; }
"$aslew" slice cells/asdcap.sym -D tracks=2 -o "$work/asdcap2.gds" || { report "build asdcap2" failed; exit 1; }

# core rows on every side, their wells as close as the template lets them
"$PYTHON_EXE" tests/segment_keepout.py "$work/edges" "$work/asseg_w4.gds" "$work/asdcap2.gds" >"$work/edges.out" 2>&1
status=$?
cat "$work/edges.out"
if ((status == 0)); then report "rows beside every edge" ok; else report "rows beside every edge" "failed with status $status"; fi

# the side columns one grid step closer, which the kit's NW.b1 must refuse
"$PYTHON_EXE" tests/segment_keepout.py "$work/closer" "$work/asseg_w4.gds" "$work/asdcap2.gds" --into 5 >"$work/closer.out" 2>&1
status=$?
if ((status == 1)) && grep -q "NW.b1" "$work/closer.out"; then
  report "side columns 5 nm closer" "ok (NW.b1 reported)"
else
  cat "$work/closer.out"
  report "side columns 5 nm closer" "not refused by NW.b1 (status $status)"
fi

((failures)) && exit 1
exit 0
