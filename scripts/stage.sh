#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# stage.sh                 Runs one build stage and logs its time
# ----------------------------------------------------------------------------
set -uo pipefail

name=$1
shift
mkdir -p build
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
line=$(awk -v name="$name" -v start="$start" -v end="$end" -v cores="$(nproc)" -v status="$status" \
    'BEGIN { printf "stage %-8s %7.1f s on %d cores, exit %d", name, end - start, cores, status }')
echo "$line"
echo "$line" >> build/stages.txt
exit $status
