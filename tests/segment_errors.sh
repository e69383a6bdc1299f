#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: segment_errors.sh PATH_TO_aslew}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

failures=0
report() {
  printf 'segment_errors: %-40s %s\n' "$1" "$2"
  [[ $2 == ok* ]] || failures=$((failures + 1))
}

# a weight is refused with its reason, and nothing is written
refused() {
  local weight=$1 expected=$2
  local output
  output=$("$aslew" segment --weight "$weight" -o "$work/w$weight.gds" 2>&1)
  local status=$?
  if ((status == 0)); then
    report "weight $weight" "accepted"
  elif [[ $output != *"$expected"* ]]; then
    report "weight $weight" "refused with '$output'"
  elif compgen -G "$work/w$weight*" >/dev/null; then
    report "weight $weight" "left $(ls "$work"/w"$weight"*)"
  else
    report "weight $weight" ok
  fi
}

drawn() {
  local weight=$1
  if "$aslew" segment --weight "$weight" -o "$work/w$weight.gds" >/dev/null 2>&1 && [[ -s $work/w$weight.gds && -s $work/w$weight.lef ]] &&
     grep -q "MACRO asseg_w$weight" "$work/w$weight.lef" && grep -q "CLASS BLOCK" "$work/w$weight.lef"; then
    report "weight $weight" ok
  else
    report "weight $weight" "not drawn"
  fi
}

refused 0 "even number from 2 to 64"
refused 1 "even number from 2 to 64"
refused 3 "even number from 2 to 64"
refused 66 "even number from 2 to 64"
drawn 2
drawn 64

# spec.toml files that leave no room: pmos so wide that the rows crowd the guard rings, and straps
# so close that no PAD band lies between them
spec_case() {
  local name=$1 expression=$2 expected=$3
  sed -e "$expression" spec.toml > "$work/$name.toml"
  local output
  output=$("$aslew" --spec "$work/$name.toml" segment --weight 4 -o "$work/$name.gds" 2>&1)
  if [[ $output == *"$expected"* && ! -e $work/$name.gds ]]; then
    report "$name" ok
  else
    report "$name" "gave '$output'"
  fi
}
spec_case "wide unit" 's/^unit_width = 2.0/unit_width = 4.0/' "guard rings need"
spec_case "close straps" 's/^vddd_strap_centre = 2.94/vddd_strap_centre = 1.94/' "no Metal3 band for PAD"

((failures)) && exit 1
exit 0
