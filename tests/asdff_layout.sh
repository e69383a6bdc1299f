#!/usr/bin/env bash
set -euo pipefail

# cells/asdff.sym is what tools/asdff_layout.py writes
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
written=$(mktemp)
trap 'rm -f "$written"' EXIT
"${PYTHON_EXE:-python3}" tools/asdff_layout.py >"$written" || { echo "asdff_layout: the tool failed" >&2; exit 1; }
if ! diff -u cells/asdff.sym "$written" >&2; then
  echo "asdff_layout: cells/asdff.sym differs from the output of tools/asdff_layout.py" >&2
  exit 1
fi
echo "asdff_layout: cells/asdff.sym matches tools/asdff_layout.py"
