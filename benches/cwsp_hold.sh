#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# cwsp_hold.sh             Sign-off bench command for cwsp_hold
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

exec .venv/bin/python -m imsep.strike.hold
