#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "char_setup_plain: $*" >&2
  exit 1
}

# overrides are taken relative to the caller's folder
netlist=build/extracted/asdff.spice
liberty=lib/aslew_typ.lib
if [[ -n ${ASDFF_NETLIST:-} ]]; then
  netlist=$(realpath -m -- "$ASDFF_NETLIST")
fi
if [[ -n ${ASDFF_LIBERTY:-} ]]; then
  liberty=$(realpath -m -- "$ASDFF_LIBERTY")
fi

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
deck=tests/cases/char/asdff_setup_plain.sp
settings=cells/char.toml
run=build/tests/char_setup_plain

for file in "$deck" "$netlist" "$liberty" "$settings"; do
  [[ -f $file ]] || fail "$file is missing"
done
command -v ngspice >/dev/null || fail "ngspice is not on the path"

# a fresh run folder holding the netlist under test
source tests/lib/run_folder.sh
fresh_run_folder "$run" "$deck"
cp "$netlist" "$run/asdff.spice"

# a point that fails to switch leaves a failed measure in the log, so the Python part reads every
# error line and refuses all but those
if ! (cd "$run" && ngspice -b deck.sp >ngspice.log 2>&1); then
  tail -n 20 "$run/ngspice.log" >&2
  fail "ngspice failed, see $run/ngspice.log"
fi
"${PYTHON_EXE:-python3}" tests/char_setup_plain.py "$deck" "$run/ngspice.log" "$liberty" "$settings"
