#!/usr/bin/env bash
set -euo pipefail

aslew=${1:?usage: gds_readback.sh PATH_TO_aslew}
build=$(cd "$(dirname "$aslew")" && pwd)
tests=$build/aslew_tests
here=$(cd "$(dirname "$0")" && pwd)

if [[ ! -x $tests ]]; then
  echo "gds_readback: $tests is missing; build aslew_tests first" >&2
  exit 1
fi

# the unit test writes the GDS and the shapes it should hold
"$tests" "gds readback fixture for klayout"
"${PYTHON_EXE:-python3}" "$here/gds_klayout.py" "$build"
