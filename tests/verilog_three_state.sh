#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: verilog_three_state.sh PATH_TO_aslew}
build=$(cd "$(dirname "$aslew")" && pwd)
tests=$build/aslew_tests
root=$(cd "$(dirname "$0")/.." && pwd)
bench=$root/tests/cases/verilog/three_state_bench.v
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "verilog_three_state: $tool is missing; install the Debian package iverilog" >&2
    exit 1
  fi
done
if [[ ! -x $tests ]]; then
  echo "verilog_three_state: $tests is missing; build aslew_tests first" >&2
  exit 1
fi

failures=0
report() {
  printf 'verilog_three_state: %-36s %s\n' "$1" "$2"
  [[ $2 == ok* ]] || failures=$((failures + 1))
}

# simulate LABEL MODEL DEFINES...: the bench on one model
simulate() {
  local label=$1 model=$2 log other out status summary checks failed
  shift 2
  if [[ ! -f $model ]]; then
    report "$label" "no model $model"
    return
  fi
  if ! log=$(iverilog -Wall -o "$work/bench.vvp" "$@" "$model" "$bench" 2>&1); then
    report "$label" "does not compile: $(head -n 5 <<< "$log" | tr '\n' ' ')"
    return
  fi
  other=$(grep -i warning <<< "$log")
  if [[ -n $other ]]; then
    report "$label" "warns: $(head -n 5 <<< "$other" | tr '\n' ' ')"
    return
  fi
  out=$(vvp -n "$work/bench.vvp" 2>&1)
  status=$?
  summary=$(grep -E '^three_state_bench: [0-9]+ checks, [0-9]+ failed$' <<< "$out")
  if ((status != 0)) || [[ -z $summary ]]; then
    report "$label" "the bench did not finish: $(tail -n 3 <<< "$out" | tr '\n' ' ')"
    return
  fi
  read -r checks failed < <(sed -E 's/^three_state_bench: ([0-9]+) checks, ([0-9]+) failed$/\1 \2/' <<< "$summary")
  if ((failed > 0 || checks == 0)); then
    report "$label" "$failed of $checks failed"
    grep '^three_state_bench: ' <<< "$out" | grep -v "$summary"
  else
    report "$label" "ok, $checks checks"
  fi
}

# the committed models of the three-state cells of cells/char.toml, whose outputs are on while EN is high
cells=$(awk '/^\[\[cell\]\]/ { name = "" } /^name = / { gsub(/"/, "", $3); name = $3 } /^three_state = / && name != "" { print name }' \
  "$root/cells/char.toml")
if [[ -z $cells ]]; then
  report "cells/char.toml" "names no three-state cell"
fi
for cell in $cells; do
  if ! grep -q "^three_state = { PAD = \"!EN\" }$" < <(awk -v cell="$cell" '/^\[\[cell\]\]/ { on = 0 } $0 == "name = \"" cell "\"" { on = 1 } on' "$root/cells/char.toml"); then
    report "$cell" "is not a cell whose PAD is on while EN is high, which the bench knows"
    continue
  fi
  simulate "verilog/$cell.v" "$root/verilog/$cell.v" -DCELL="$cell"
done

# the writer's models for each polarity of the enable
if ! ASLEW_VERILOG_FIXTURES=$work/models "$tests" "verilog three-state fixtures for icarus" > "$work/fixtures.log" 2>&1; then
  cat "$work/fixtures.log"
  report "fixtures" "aslew_tests did not write them"
else
  simulate "enable_high" "$work/models/enable_high.v" -DCELL=enable_high
  simulate "enable_low" "$work/models/enable_low.v" -DCELL=enable_low -DENABLE_LOW
fi

echo "verilog_three_state: $failures failed"
((failures == 0))
