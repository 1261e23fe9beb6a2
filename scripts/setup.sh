#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh                 Debian packages and the project venv
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# Log this stage's time like the others
if [ -z "${IMSEP_SETUP_TIMED:-}" ]; then
    IMSEP_SETUP_TIMED=1 exec bash scripts/stage.sh setup bash scripts/setup.sh
fi

# Debian packages
missing=()
for tool in make patch stdbuf; do
    command -v "$tool" > /dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing make, patch and coreutils for ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make patch coreutils
fi

# Tools of the machine, not installed here
for tool in klayout magic ngspice sta signoff; do
    command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }

# Project venv
[ -x .venv/bin/python ] || python3 -m venv .venv
.venv/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
touch .venv/.installed
