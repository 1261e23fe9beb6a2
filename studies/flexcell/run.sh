#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                   Draw flexcell inverters and run kit DRC
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

OUT=build/study-flexcell
VENV=$OUT/venv
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
DRC=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
CELLS="inv_x1_coresite inv_x1_own"

# Log
mkdir -p "$OUT"
exec > >(tee "$OUT/run.log") 2>&1
echo "date: $(date)"
echo "nproc: $(nproc)"

# Venv
# PDKMaster is pinned to 0.12.1 because both c4m packages ask for
# PDKMaster~=0.12.0 and 0.12.1 is the newest of that series.
python3 -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
[ -x "$VENV/bin/python" ] || python3 -m venv "$VENV"
"$VENV/bin/pip" install -q PDKMaster==0.12.1 c4m-flexcell==0.4.7 c4m-pdk-ihpsg13g2==0.1.3
"$VENV/bin/pip" freeze | grep -iE '^(pdkmaster|c4m|klayout)'
echo "DRC: $(klayout -b -v) (run_drc.py via $PYTHON_EXE)"

# Draw
# Exit 3 means the library refused the 3.78 um canvas. That is a result of
# the study, and there is nothing left to check.
rc=0
"$VENV/bin/python" studies/flexcell/draw.py "$OUT/gds" || rc=$?
if [ "$rc" -eq 3 ]; then
    echo "RESULT: no 3.78 um canvas; DRC not run."
    exit 0
fi
[ "$rc" -eq 0 ] || exit "$rc"

# DRC
# The main and extra decks run without the density rules, one deck at a
# time (--mp=1). Despite its name, --density_thr sets the threads of every
# deck, so KLayout runs on 2 threads. run_drc.py also exits 1 on most
# errors, so the verdict line in its output is checked as well.
for cell in $CELLS; do
    dir=$OUT/drc/$cell
    rm -rf "$dir"
    mkdir -p "$dir"
    rc=0
    "$PYTHON_EXE" "$DRC" --path="$OUT/gds/$cell.gds" --run_dir="$dir" \
        --mp=1 --density_thr=2 --no_density >"$dir/run_drc.out" 2>&1 || rc=$?
    if ! { [ "$rc" -eq 0 ] && grep -q "DRC Check Passed" "$dir/run_drc.out"; } &&
       ! { [ "$rc" -eq 1 ] && grep -q "Violations were detected" "$dir/run_drc.out"; }; then
        tail -n 20 "$dir/run_drc.out"
        echo "ERROR: DRC of $cell failed (exit $rc)"
        exit 1
    fi
    echo "DRC of $cell done (exit $rc)"
done

# Summary
"$VENV/bin/python" studies/flexcell/summarise.py $(printf "$OUT/drc/%s " $CELLS)
