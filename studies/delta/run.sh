#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                   Delay chain study for imsep_dly_1
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

OUT=build/study-delta
PYTHON=${PYTHON:-.venv/bin/python}
JOBS=${JOBS:-2}
started=$(date +%s.%N)

# Log
mkdir -p "$OUT"
exec > >(tee "$OUT/run.log") 2>&1
echo "date: $(date)"
echo "nproc: $(nproc)"

# Tools and inputs
for tool in ngspice klayout git /opt/eda/bin/python3; do
    command -v "$tool" > /dev/null || { echo "ERROR: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "ERROR: no ihp-sg13g2 under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
[ -x "$PYTHON" ] || { echo "ERROR: no project venv at $PYTHON (make venv)"; exit 1; }
[ -f build/lef/imsep_dly_1.lef ] || { echo "ERROR: build/lef/imsep_dly_1.lef is missing (make lef)"; exit 1; }
if [ ! -f build/extracted/imsep_dly_1.spice ]; then
    echo "NOTE: build/extracted/imsep_dly_1.spice is missing, so the cell is simulated from its schematic only"
fi
echo "ngspice: $(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -n 1)"
echo "KLayout: $(klayout -b -v)"

# Layout, DRC and LVS
# DRC runs one deck at a time on 2 threads (--density_thr sets the threads
# of every deck), so the study stays within 2 cores.
rm -rf "$OUT/layout"
PYTHONPATH=. "$PYTHON" studies/delta/draw.py "$OUT/layout"

# Simulation and report
PYTHONPATH=. "$PYTHON" studies/delta/study.py --jobs "$JOBS" --started "$started" --layout "$OUT/layout/layout.json"
