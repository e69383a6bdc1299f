#!/usr/bin/env bash
set -uo pipefail

# char_disable_fast on falls drawn by hand around the limits of a hand-written library, whose
# asseg_w4 disable is 100 ps with a 60 ps transition at 160 ps and 150 ps with 20 ps at 640 ps
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
python=${PYTHON_EXE:-python3}
deck=tests/cases/char/asseg_disable_fast.sp
library=tests/cases/hand/disable_fast.lib
run=build/tests/char_disable_fast_limits
rm -rf "$run"
mkdir -p "$run"
failures=0

# fall NAME INPUT DELAY TRANSITION, in ps: a current of 1 mA that falls straight to 0 so that it
# passes a tenth DELAY after EN's 50 % and falls from nine tenths to a tenth in TRANSITION; EN
# starts at 500 ps and its straight ramp lasts INPUT / 0.6
fall() {
  awk -v input="$2" -v delay="$3" -v transition="$4" 'BEGIN {
    off = 500 + input / 0.6 / 2 + delay
    whole = transition / 0.8
    printf "0 1e-3\n3e-10 1e-3\n4.5e-10 1e-3\n%.6fe-12 1e-3\n%.6fe-12 0\n2.5e-9 0\n", off - 0.9 * whole, off + 0.1 * whole
  }' >"$run/$1.txt"
}

check() {
  "$python" tests/char_disable_fast.py "${4:-$deck}" "$run/$1.txt" "$run/$2.txt" "${3:-$library}" 2>&1
}

expect() {
  local name=$1 outcome=$2 expected=$3
  shift 3
  local message status
  message=$(check "$@")
  status=$?
  if [[ $outcome == pass && $status != 0 ]] || [[ $outcome == fail && $status == 0 ]]; then
    echo "char_disable_fast_limits: $name: expected to $outcome, got: $message"
    failures=$((failures + 1))
  elif [[ $message != *"$expected"* ]]; then
    echo "char_disable_fast_limits: $name: expected '$expected' in: $message"
    failures=$((failures + 1))
  else
    echo "char_disable_fast_limits: $name: ${outcome}ed, ok"
  fi
}

fall shorter 160 100 60
fall longer 640 150 20
fall slower_fall 160 100 63.1
fall quicker_fall 160 100 56.9
fall inside_fall 160 100 62.9
fall late 160 105.1 60
fall early 160 94.9 60
fall longer_slower 640 150 22.1
fall longer_quicker 640 150 17.9
fall longer_inside 640 150 21.9

expect "both as the library" pass "transition: ngspice 60.00 ps, rise_transition 60.00 ps" shorter longer
expect "fall 3.1 ps slower, 5 % is 3 ps" fail "difference +3.10 ps of 3.0 ps allowed, FAIL" slower_fall longer
expect "fall 3.1 ps quicker" fail "difference -3.10 ps of 3.0 ps allowed, FAIL" quicker_fall longer
expect "fall 2.9 ps slower" pass "difference +2.90 ps of 3.0 ps allowed, ok" inside_fall longer
expect "delay 5.1 ps late, 5 % is 5 ps" fail "difference +5.10 ps of 5.0 ps allowed, FAIL" late longer
expect "delay 5.1 ps early" fail "difference -5.10 ps of 5.0 ps allowed, FAIL" early longer
expect "fall of 20 ps 2.1 ps slower, 2 ps is above 5 %" fail "difference +2.10 ps of 2.0 ps allowed, FAIL" shorter longer_slower
expect "fall of 20 ps 2.1 ps quicker" fail "difference -2.10 ps of 2.0 ps allowed, FAIL" shorter longer_quicker
expect "fall of 20 ps 1.9 ps slower" pass "difference +1.90 ps of 2.0 ps allowed, ok" shorter longer_inside
expect "the two runs swapped" fail "FAIL" longer shorter
expect "missing run" fail "nowhere.txt: cannot read" shorter nowhere
expect "no rise transition" fail "has 0 rise_transition tables" shorter longer tests/cases/hand/disable_fast_no_transition.lib
expect "missing library" fail "nowhere.lib: cannot read" shorter longer tests/cases/hand/nowhere.lib
expect "a deck without the transitions" fail "0 .param shorter, not one" shorter longer "$library" \
  tests/cases/char/asseg_disable_plain.sp

((failures)) && exit 1
exit 0
