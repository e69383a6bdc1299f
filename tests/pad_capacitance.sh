#!/usr/bin/env bash
set -uo pipefail

# PAD's capacitance with EN low in the typ Liberty against the off fingers' drain junctions, their gate
# overlap and the extracted wiring, for every segment; then the check's refusals
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
python=${PYTHON_EXE:-python3}
check=(tests/pad_capacitance.py)
failures=0

for cell in $(python3 -c 'import tomllib; print(" ".join(f"asseg_w{w}" for w in tomllib.load(open("spec.toml", "rb"))["segment"]["weights"]))'); do
  if ! "$python" "${check[@]}" lib/aslew_typ.lib "build/extracted/$cell.spice" "$cell" PAD; then
    echo "pad_capacitance: $cell/PAD fails"
    failures=$((failures + 1))
  fi
done

expect() {
  local name=$1 expected=$2
  shift 2
  local message status
  message=$("$@" 2>&1)
  status=$?
  if ((status == 0)); then
    echo "pad_capacitance: $name: passed, expected a refusal"
    failures=$((failures + 1))
  elif [[ $message != *"$expected"* ]]; then
    echo "pad_capacitance: $name: expected '$expected' in: $message"
    failures=$((failures + 1))
  else
    echo "pad_capacitance: $name: refused, ok"
  fi
}
bad=tests/cases/pad/bad_netlists.spice
expect "a gate on the pin" "a gate of gate_on_pad lies on PAD" "$python" "${check[@]}" lib/aslew_typ.lib $bad gate_on_pad PAD
expect "mixed pre_layout" "mix pre_layout values" "$python" "${check[@]}" lib/aslew_typ.lib $bad mixed_layout PAD
expect "garbled width" "'2.O2u' is not a number" "$python" "${check[@]}" lib/aslew_typ.lib $bad garbled_width PAD
expect "missing netlist" "nowhere.spice: cannot read" "$python" "${check[@]}" lib/aslew_typ.lib tests/cases/pad/nowhere.spice asseg_w16 PAD

((failures)) && exit 1
exit 0
