#!/usr/bin/env bash
set -uo pipefail

aslew=${1:?usage: kit_rows.sh PATH_TO_aslew}
aslew=$(cd "$(dirname "$aslew")" && pwd)/$(basename "$aslew")
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/tests/kit_rows.py
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

if [[ -z ${PYTHON_EXE:-} ]]; then
  echo "kit_rows: PYTHON_EXE is not set; it names the Python with the klayout module" >&2
  exit 1
fi

failures=0
report() {
  printf 'kit_rows: %-36s %s\n' "$1" "$2"
  [[ $2 == ok* ]] || failures=$((failures + 1))
}

# runs kit_rows.py into its own folder, keeping its status and output
check() {
  local name=$1
  shift
  "$PYTHON_EXE" "$script" "$@" >"$work/$name.out" 2>&1
  status=$?
  output=$(<"$work/$name.out")
}

# build the slices
slices=$work/slices
mkdir -p "$slices"
build() {
  local name=$1
  shift
  if ! message=$("$aslew" slice "$@" -o "$slices/$name.gds" 2>&1); then
    report "build $name" "failed: $message"
  fi
}
build asdly cells/asdly.sym
build asswd cells/asswd.sym
build asdff cells/asdff.sym
build astap cells/astap.sym
build asdcap2 cells/asdcap.sym -D tracks=2
build asdcap3 cells/asdcap.sym -D tracks=3
((failures)) && exit 1

# slices between rows of kit cells
check rows --tap astap "$work/rows" "$slices"/{asdly,asswd,asdff,astap,asdcap2,asdcap3}.gds
printf '%s\n' "$output"
if ((status == 0)); then
  report "slices beside kit rows" ok
else
  report "slices beside kit rows" "failed with status $status"
fi

# astap with its ptap island grown down to 0.27 um from the rail line, 0.12 um from a kit cell's tap strip.
# The island stays one piece, so astap alone is still clean.
if "$PYTHON_EXE" - "$slices/astap.gds" "$work/asnear.gds" <<'EOF'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell("astap")
cell.name = "asnear"
activ = layout.layer(1, 0)
island = min((shape.bbox() for shape in cell.shapes(activ).each()), key=lambda box: box.bottom)
cell.shapes(activ).insert(db.Box(island.left, 270, island.right, island.bottom))
layout.write(sys.argv[2])
EOF
then
  check near --tap astap "$work/near" "$work/asnear.gds" "$slices/astap.gds"
  if ((status != 1)); then
    printf '%s\n' "$output"
    report "tap island near a kit strip" "expected status 1, got $status"
  elif ! [[ $output =~ Act\.b\ +asnear ]]; then
    printf '%s\n' "$output"
    report "tap island near a kit strip" "no Act.b violation in asnear reported"
  else
    report "tap island near a kit strip" ok
  fi
else
  report "tap island near a kit strip" "the planted slice could not be made"
fi

# a check that cannot run exits 2 with a message naming what is wrong
expect_unrunnable() {
  local name=$1 words=$2
  if ((status == 0)); then
    report "$name" "accepted"
  elif ((status != 2)); then
    report "$name" "expected status 2, got $status: $output"
  elif [[ $output != *"$words"* ]]; then
    report "$name" "expected '$words' in: $output"
  else
    report "$name" ok
  fi
}

# a missing slice
check missing --tap astap "$work/missing" "$slices/astap.gds" "$work/nowhere/asdly.gds"
expect_unrunnable "missing GDS" "$work/nowhere/asdly.gds"

# a GDS without the cell of its name
cp "$slices/asdly.gds" "$work/asother.gds"
check other --tap astap "$work/other" "$slices/astap.gds" "$work/asother.gds"
expect_unrunnable "GDS without its cell" "$work/asother.gds: holds no cell asother"

# a report cut short, and one without its items
report_file=$work/rows/main.lyrdb
if [[ ! -s $report_file ]]; then
  report "garbled report" "no report $report_file to cut"
else
  head -c $(($(stat -c %s "$report_file") / 2)) "$report_file" >"$work/cut.lyrdb"
  check cut --read-report "$work/cut.lyrdb"
  expect_unrunnable "truncated report" "$work/cut.lyrdb: cannot parse"
  grep -v -e '<items>' -e '</items>' "$report_file" >"$work/itemless.lyrdb"
  check itemless --read-report "$work/itemless.lyrdb"
  expect_unrunnable "report without items" "$work/itemless.lyrdb: the report has no"
fi

exit $((failures > 0))
