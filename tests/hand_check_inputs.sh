#!/usr/bin/env bash
set -uo pipefail

# the hand checks refuse a missing, garbled or incomplete ngspice log
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
python=${PYTHON_EXE:-python3}
cases=tests/cases/hand
failures=0

expect_failure() {
  local name=$1 expected=$2
  shift 2
  local message
  if message=$("$@" 2>&1); then
    echo "hand_check_inputs: $name: accepted"
    failures=$((failures + 1))
  elif [[ $message != *"$expected"* ]]; then
    echo "hand_check_inputs: $name: expected '$expected' in: $message"
    failures=$((failures + 1))
  else
    echo "hand_check_inputs: $name: refused, ok"
  fi
}

delay=(tests/char_delay_plain.py tests/cases/char/asdly_delay_plain.sp)
expect_failure "delay, missing log" "nowhere.log: cannot read" "$python" "${delay[@]}" "$cases/nowhere.log" lib/aslew_typ.lib
expect_failure "delay, line without a value" "no value in" "$python" "${delay[@]}" "$cases/delay_short_line.log" lib/aslew_typ.lib
expect_failure "delay, value not a number" "is not a number" "$python" "${delay[@]}" "$cases/delay_garbled.log" lib/aslew_typ.lib
expect_failure "delay, missing measure" "gave no fall_transition" "$python" "${delay[@]}" "$cases/delay_missing.log" lib/aslew_typ.lib

setup=(tests/char_setup_plain.py tests/cases/char/asdff_setup_plain.sp)
expect_failure "setup, missing log" "nowhere.log: cannot read" "$python" "${setup[@]}" "$cases/nowhere.log" lib/aslew_typ.lib cells/char.toml
expect_failure "setup, short line" "cannot read 'plain 0" "$python" "${setup[@]}" "$cases/setup_short_line.log" lib/aslew_typ.lib cells/char.toml
expect_failure "setup, value not finite" "not finite" "$python" "${setup[@]}" "$cases/setup_not_finite.log" lib/aslew_typ.lib cells/char.toml
expect_failure "setup, missing points" "gave no result for" "$python" "${setup[@]}" "$cases/setup_missing_points.log" lib/aslew_typ.lib cells/char.toml
expect_failure "setup, missing settings" "nowhere.toml" "$python" "${setup[@]}" "$cases/setup_missing_points.log" lib/aslew_typ.lib "$cases/nowhere.toml"

disable=(tests/char_disable_plain.py tests/cases/char/asseg_disable_plain.sp)
good=$cases/disable_good.txt
expect_failure "disable, missing waveform" "nowhere.txt: cannot read" "$python" "${disable[@]}" "$cases/nowhere.txt" "$good" lib/aslew_typ.lib
expect_failure "disable, value not a number" "disable_garbled.txt:6: '2.5e-10  1.0e-3x' is not two numbers" \
  "$python" "${disable[@]}" "$good" "$cases/disable_garbled.txt" lib/aslew_typ.lib
expect_failure "disable, row without a current" "disable_short_row.txt:6: expected a time and a current" \
  "$python" "${disable[@]}" "$cases/disable_short_row.txt" "$good" lib/aslew_typ.lib
expect_failure "disable, time going back" "disable_backwards.txt:9: the time does not rise" \
  "$python" "${disable[@]}" "$cases/disable_backwards.txt" "$good" lib/aslew_typ.lib
expect_failure "disable, driver under 1 uA" "delivers 9e-07 A before the edge" "$python" "${disable[@]}" "$good" "$cases/disable_weak.txt" lib/aslew_typ.lib
expect_failure "disable, current that stays" "never falls" "$python" "${disable[@]}" "$cases/disable_stuck.txt" "$good" lib/aslew_typ.lib

((failures)) && exit 1
exit 0
