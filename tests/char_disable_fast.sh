#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
deck=tests/cases/char/asseg_disable_fast.sp
run=build/tests/char_disable_fast

fail() {
  echo "char_disable_fast: $*" >&2
  exit 1
}

for file in "$deck" build/extracted/asseg_w4.spice lib/aslew_fast.lib; do
  [[ -f $file ]] || fail "$file is missing"
done
command -v ngspice >/dev/null || fail "ngspice is not on the path"

source tests/lib/run_folder.sh
fresh_run_folder "$run" "$deck"

# ngspice exits 0 after most errors, so its log is read too
if ! (cd "$run" && ngspice -b deck.sp >ngspice.log 2>&1); then
  tail -n 20 "$run/ngspice.log" >&2
  fail "ngspice failed, see $run/ngspice.log"
fi
if grep -n -i -e error -e failed "$run/ngspice.log" >&2; then
  fail "ngspice reported the lines above in $run/ngspice.log"
fi
"${PYTHON_EXE:-python3}" tests/char_disable_fast.py "$deck" "$run/shorter.txt" "$run/longer.txt" lib/aslew_fast.lib
