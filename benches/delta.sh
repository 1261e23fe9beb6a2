#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# delta.sh                 Sign-off bench command for delta
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

exec .venv/bin/python -m imsep.strike.delta
