#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
"${PYTHON_EXE:-python3}" tests/char_input_capacitance.py lib/aslew_typ.lib build/extracted/asdly.spice
