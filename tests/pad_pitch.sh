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

# pad 75 um wide against a pad_pitch of 80 um
spec=$(spec_with_lef wide "$cases/pad_wide.lef")
run_check "$spec"
if ((status == 0)); then
  report wide "accepted"
elif ((status >= 128)); then
  report wide "crashed with status $status: $message"
elif [[ $message != *"$spec"* ]]; then
  report wide "message does not name $spec: $message"
elif ! grep -Eq '(^|[^0-9.])75(\.0+)?([^0-9.]|$)' <<<"$message"; then
  report wide "message does not give the width 75: $message"
elif [[ $before != "$after" ]]; then
  report wide "check wrote files"
else
  report wide ok
fi

# no macro of the pad cell's name
spec=$(spec_with_lef absent "$cases/pad_absent.lef")
run_check "$spec"
if ((status == 0)); then
  report absent "accepted"
elif ((status >= 128)); then
  report absent "crashed with status $status: $message"
elif [[ $message != *"$cases/pad_absent.lef"* || $message != *sg13g2_IOPadOut30mA* ]]; then
  report absent "message does not name the LEF and the macro: $message"
elif [[ $before != "$after" ]]; then
  report absent "check wrote files"
else
  report absent ok
fi

exit $((failures > 0))
