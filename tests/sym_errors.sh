#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: sym_errors.sh PATH_TO_aslew}
aslew=$(cd "$(dirname "$aslew")" && pwd)/$(basename "$aslew")
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

outputs=(x.gds x.lef aslew_slice.lef)
failures=0
report() {
  printf 'sym_errors: %-44s %s\n' "$1" "$2"
  [[ $2 == ok* ]] || failures=$((failures + 1))
}

# runs one case into a fresh output folder
run() {
  out=$work/$(basename "$1" .sym)
  mkdir -p "$out"
  message=$("$aslew" slice "$1" -o "$out/x.gds" 2>&1)
  status=$?
  left=()
  for f in "${outputs[@]}"; do [[ -e $out/$f ]] && left+=("$f"); done
}

# good cases write all three files
for case in "$root/cells/asswd.sym" "$root/cells/asdff.sym" "$root/cells/astap.sym" "$root/cells/asdcap.sym" "$root/tests/cases/inv.sym" "$root/tests/cases/rail_pad_clear.sym"; do
  name=${case#"$root"/}
  run "$case"
  if ((status != 0)); then
    report "$name" "refused: $message"
  elif ((${#left[@]} != ${#outputs[@]})); then
    report "$name" "wrote only ${left[*]:-nothing}"
  else
    report "$name" ok
  fi
done

# each broken case says on its first line where the fault is: "# line N: ..." or "# whole file: ..."
# and may give in double quotes a part of the message it expects
for case in "$root"/tests/cases/sym/*.sym; do
  name=${case#"$root"/}
  first=$(head -n 1 "$case")
  expected=
  [[ $first =~ \"([^\"]+)\" ]] && expected=${BASH_REMATCH[1]}
  if [[ $first =~ ^\#\ line\ ([0-9]+): ]]; then
    where="$case:${BASH_REMATCH[1]}:"
  elif [[ $first =~ ^\#\ whole\ file: ]]; then
    where="$case: "
  else
    report "$name" "first line does not say where the fault is"
    continue
  fi
  run "$case"
  if ((status == 0)); then
    report "$name" "accepted"
  elif ((status >= 128)); then
    report "$name" "crashed with status $status: $message"
  elif [[ $message != *"$where"* ]]; then
    report "$name" "expected '$where' in: $message"
  elif [[ $message != *"$expected"* ]]; then
    report "$name" "expected '$expected' in: $message"
  elif [[ $where == "$case: " && $message == *"$case:"[0-9]* ]]; then
    report "$name" "names a line for a whole-file fault: $message"
  elif ((${#left[@]})); then
    report "$name" "left ${left[*]} behind"
  else
    report "$name" "ok (${message#"aslew: $case"})"
  fi
done

exit $((failures > 0))
