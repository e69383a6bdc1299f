#!/usr/bin/env bash
set -euo pipefail

# the flop bench's reading of its measures, and its net charge into D on a deck of known charge
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
command -v ngspice >/dev/null || { echo "flop_measures: ngspice is not on the path" >&2; exit 1; }
timeout 60 "${PYTHON_EXE:-python3}" tests/flop_measures.py
