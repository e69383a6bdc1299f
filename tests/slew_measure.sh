#!/usr/bin/env bash
set -euo pipefail

# the slew bench's edge measurement, its inputs and its hand check band, on written waveforms
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
"${PYTHON_EXE:-python3}" tests/slew_measure.py
