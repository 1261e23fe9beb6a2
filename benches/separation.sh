#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# separation.sh            Sign-off bench command for the separation deck
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

exec .venv/bin/python -m imsep.decks.separation --netlist "$SIGNOFF_NETLIST" --out "$SIGNOFF_DIR"
