#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
deck=tests/cases/char/asdly_delay_plain.sp
run=build/tests/char_delay_plain

fail() {
  echo "char_delay_plain: $*" >&2
  exit 1
}

for file in "$deck" build/extracted/asdly.spice lib/aslew_typ.lib; do
  [[ -f $file ]] || fail "$file is missing"
done
command -v ngspice >/dev/null || fail "ngspice is not on the path"

source tests/lib/run_folder.sh
fresh_run_folder "$run" "$deck"

run_plain_deck "$run"
"${PYTHON_EXE:-python3}" tests/char_delay_plain.py "$deck" "$run/ngspice.log" lib/aslew_typ.lib
