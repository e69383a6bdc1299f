#!/usr/bin/env bash
set -euo pipefail

# the slew bench with resistors for the driver against the series RLC step response by hand
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
command -v ngspice >/dev/null || { echo "slew_hand_check: ngspice is not on the path" >&2; exit 1; }
"${PYTHON_EXE:-python3}" tests/slew_hand_check.py
