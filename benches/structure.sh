#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# structure.sh             Sign-off bench command for the structure deck
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

exec .venv/bin/python -m imsep.decks.structure --netlist "$SIGNOFF_NETLIST" --out "$SIGNOFF_DIR"
