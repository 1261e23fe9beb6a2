#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                   What sets the cwsp_hold droop
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

OUT=build/study_cwsp_hold
JOBS=${JOBS:-2}
PYTHON=.venv/bin/python

# Tools
for tool in ngspice signoff git; do
    command -v "$tool" > /dev/null || { echo "ERROR: $tool is not on PATH"; exit 1; }
done
[ -x "$PYTHON" ] || { echo "ERROR: no venv (make venv)"; exit 1; }
label="commit $(git rev-parse --short HEAD)$([ -z "$(git status --porcelain)" ] || echo ', uncommitted changes'), $(date -u '+%Y-%m-%d')"

# Bench at tt, as signoff runs it, then the split and the width sweep.
# signoff sim needs the extracted netlists of the library.
make --no-print-directory extract
signoff sim signoff/imsep.toml cwsp_hold --corner tt
mkdir -p "$OUT"
PYTHONPATH=. "$PYTHON" studies/cwsp_hold/study.py \
    --run build/signoff/imsep.sim.cwsp_hold/spec/cwsp_hold/tt --out "$OUT/tt" \
    --vdd 1.2 --corner tt --jobs "$JOBS" --report studies/cwsp_hold/results.md --label "$label"
echo "wrote studies/cwsp_hold/results.md"
