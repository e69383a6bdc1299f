#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: tap_distance.sh PATH_TO_aslew}
aslew=$(cd "$(dirname "$aslew")" && pwd)/$(basename "$aslew")
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

failures=0
report() {
  echo "tap_distance: $1: $2"
  [[ $2 == ok ]] || failures=$((failures + 1))
}

# a copy of spec.toml with one line replaced, or dropped when the replacement is empty
spec_with() {
  local name=$1 key=$2 line=$3
  mkdir -p "$work/$name"
  grep -q "^$key = " "$root/spec.toml" || { echo "tap_distance: no $key line in spec.toml" >&2; exit 1; }
  if [[ -n $line ]]; then
    sed "s|^$key = .*|$line|" "$root/spec.toml" >"$work/$name/spec.toml"
  else
    sed "/^$key = /d" "$root/spec.toml" >"$work/$name/spec.toml"
  fi
  echo "$work/$name/spec.toml"
}

line_of() { grep -n "^$1 = " "$2" | cut -d: -f1; }

run_check() {
  message=$(cd "$(dirname "$1")" && "$aslew" --spec "$1" check 2>&1)
  status=$?
}

expect_pass() {
  run_check "$2"
  if ((status != 0)); then report "$1" "refused: $message"; else report "$1" ok; fi
}

# refused at the given line of the copy, with the words given
expect_refusal() {
  local name=$1 spec=$2 line=$3 words=$4
  run_check "$spec"
  if ((status == 0)); then
    report "$name" "accepted"
  elif ((status >= 128)); then
    report "$name" "crashed with status $status: $message"
  elif [[ $message != *"$spec:$line:"* ]]; then
    report "$name" "expected '$spec:$line:' in: $message"
  elif [[ $message != *"$words"* ]]; then
    report "$name" "expected '$words' in: $message"
  else
    report "$name" ok
  fi
}

expect_pass committed "$root/spec.toml"

# LU_a is 20 um and the slice 3.78 um high, so the largest tap distance is 2 * sqrt(20^2 - 3.78^2) = 39.2796 um
spec=$(spec_with distance_inside tap_distance "tap_distance = 39.27")
expect_pass distance_inside "$spec"
spec=$(spec_with distance_past tap_distance "tap_distance = 39.28")
expect_refusal distance_past "$spec" "$(line_of tap_distance "$spec")" "farther than the kit's LU_a"

# and the largest distance from a row end sqrt(20^2 - 3.78^2) = 19.6396 um
spec=$(spec_with end_inside tap_row_end "tap_row_end = 19.63")
expect_pass end_inside "$spec"
spec=$(spec_with end_past tap_row_end "tap_row_end = 19.64")
expect_refusal end_past "$spec" "$(line_of tap_row_end "$spec")" "farther than the kit's LU_a"

spec=$(spec_with garbled tap_distance "tap_distance = \"36 um\"")
expect_refusal garbled "$spec" "$(line_of tap_distance "$spec")" "must be a number"

spec=$(spec_with missing tap_row_end "")
expect_refusal missing "$spec" "$(grep -n '^\[template\]' "$spec" | cut -d: -f1)" "missing key tap_row_end"

spec=$(spec_with unknown_rule tap_rule "tap_rule = \"LU_x\"")
expect_refusal unknown_rule "$spec" "$(line_of tap_rule "$spec")" "LU_x"

exit $((failures > 0))
