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

((failures)) && exit 1
exit 0
