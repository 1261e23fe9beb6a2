#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# rdff_function.sh         Sign-off bench command for rdff_function
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

exec .venv/bin/python -m imsep.function
