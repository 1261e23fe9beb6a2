#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                   CLK to Q study of imsep_rdff_1
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

OUT=build/study_clkq
OLD_COMMIT=3e3b90a
NEW_COMMIT=1210302
JOBS=${JOBS:-2}

# Python
# The project venv is used where it exists. Otherwise the machine's Python
# is taken, which holds the same klayout and numpy pins.
if [ -z "${PYTHON:-}" ]; then
    if [ -x .venv/bin/python ]; then
        PYTHON=.venv/bin/python
    else
        PYTHON=${PYTHON_EXE:-}
    fi
fi
[ -n "$PYTHON" ] && [ -x "$PYTHON" ] || { echo "ERROR: no Python (make venv, or set PYTHON)"; exit 1; }
PYTHON=$(realpath "$PYTHON")

# Log
mkdir -p "$OUT"
exec > >(tee "$OUT/run.log") 2>&1
echo "date: $(date)"
echo "commit: $(git rev-parse --short HEAD)$([ -z "$(git status --porcelain -- studies/rdff_clkq)" ] || echo ', study not committed')"
echo "nproc: $(nproc), jobs: $JOBS"
echo "ngspice: $(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -n 1)"
echo "python: $PYTHON"

# Tools
for tool in ngspice magic klayout signoff git; do
    command -v "$tool" > /dev/null || { echo "ERROR: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "ERROR: no ihp-sg13g2 under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }

# Layouts, drawn and extracted
# Each layout is drawn again in a git worktree under $OUT, at the commit that
# holds its generator. layout.py is called directly rather than through make,
# so that no venv is built in the worktree and build/gds of the checkout is
# never touched. The maze router of 3e3b90a took 420 s on one core here. A
# worktree is removed once its netlists are copied out, and a folder that
# holds them all is reused.
extract() {
    local tag=$1 commit=$2
    shift 2
    local folder=$OUT/extracted/$tag worktree=$OUT/worktree_$tag
    mkdir -p "$folder"
    git show "$commit:cells/imsep_rdff_1/imsep_rdff_1.spice" > "$folder/imsep_rdff_1_schematic.spice"
    local cell missing=0
    for cell in "$@"; do
        [ -s "$folder/$cell.spice" ] || missing=1
    done
    [ "$missing" = 1 ] || { echo "extracted $tag: reused $folder"; return 0; }

    git worktree remove --force "$worktree" 2> /dev/null || rm -rf "$worktree"
    git worktree prune
    git worktree add --detach "$worktree" "$commit"
    (
        cd "$worktree"
        mkdir -p build/gds
        start=$(date +%s)
        PYTHONPATH=. "$PYTHON" cells/imsep_rdff_1/layout.py build/gds/imsep_rdff_1.gds
        echo "draw imsep_rdff_1 at $commit: $(( $(date +%s) - start )) s"
        signoff extract -j 1 signoff/imsep.toml "$@"
    ) 2>&1 | tee "$folder/extract.log"
    for cell in "$@"; do
        cp "$worktree/build/extracted/$cell.spice" "$folder/"
    done
    cp "$worktree/build/gds/imsep_rdff_1.gds" "$folder/"
    git worktree remove --force "$worktree"
}
extract old "$OLD_COMMIT" imsep_rdff_1 sg13g2_dfrbp_1
extract new "$NEW_COMMIT" imsep_rdff_1

# Simulation
PYTHONPATH=.:studies/rdff_clkq "$PYTHON" studies/rdff_clkq/study.py --jobs "$JOBS" "$@"
