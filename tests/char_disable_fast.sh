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

run_plain_deck "$run"
"${PYTHON_EXE:-python3}" tests/char_disable_fast.py "$deck" "$run/shorter.txt" "$run/longer.txt" lib/aslew_fast.lib
