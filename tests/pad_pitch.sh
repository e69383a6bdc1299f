#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: pad_pitch.sh PATH_TO_aslew}
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

failures=0
report() {
  echo "pad_pitch: $1: $2"
  [[ $2 == ok ]] || failures=$((failures + 1))
}

# a copy of spec.toml whose pad_lef names the given file
spec_with_lef() {
  mkdir -p "$work/$1"
  sed "s|^pad_lef = .*|pad_lef = \"$2\"|" "$root/spec.toml" >"$work/$1/spec.toml"
  grep -q "^pad_lef = \"$2\"" "$work/$1/spec.toml" || { echo "pad_pitch: no pad_lef line in spec.toml" >&2; exit 1; }
  echo "$work/$1/spec.toml"
}

# runs check from inside a case folder, so that any file it wrote would show there
run_check() {
  local spec=$1 folder=${2:-$(dirname "$1")}
  before=$(ls -A "$folder")
  message=$(cd "$folder" && "$aslew" --spec "$spec" check 2>&1)
  status=$?
  after=$(ls -A "$folder")
}

# committed spec
mkdir -p "$work/committed"
run_check "$root/spec.toml" "$work/committed"
if ((status != 0)); then
  report committed "refused: $message"
elif [[ $before != "$after" ]]; then
  report committed "check wrote files"
else
  report committed ok
fi

# a refused case: the named check on the message must hold, and nothing may be written
expect_refusal() {
  local name=$1 spec=$2 why=$3
  shift 3
  run_check "$spec"
  if ((status == 0)); then
    report "$name" "accepted"
  elif ((status >= 128)); then
    report "$name" "crashed with status $status: $message"
  elif ! "$@"; then
    report "$name" "message does not $why: $message"
  elif [[ $before != "$after" ]]; then
    report "$name" "check wrote files"
  else
    report "$name" ok
  fi
}

# pad 75 um wide against a pad_pitch of 80 um
names_spec_and_width() {
  [[ $message == *"$spec"* ]] && grep -Eq '(^|[^0-9.])75(\.0+)?([^0-9.]|$)' <<<"$message"
}
spec=$(spec_with_lef wide "$cases/pad_wide.lef")
expect_refusal wide "$spec" "name $spec and the width 75" names_spec_and_width

# no macro of the pad cell's name
names_lef_and_macro() {
  [[ $message == *"$cases/pad_absent.lef"* && $message == *sg13g2_IOPadOut30mA* ]]
}
spec=$(spec_with_lef absent "$cases/pad_absent.lef")
expect_refusal absent "$spec" "name the LEF and the macro" names_lef_and_macro

exit $((failures > 0))
