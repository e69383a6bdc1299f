#!/usr/bin/env bash
set -euo pipefail

# asdff's D capacitance in the Liberty against gate area, diffusion and wiring on D
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
"${PYTHON_EXE:-python3}" tests/pin_capacitance.py lib/aslew_typ.lib build/extracted/asdff.spice asdff D
