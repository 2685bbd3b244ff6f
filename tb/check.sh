#!/usr/bin/env bash
# Runs tb/run.sh and fails unless it ran at least 12 cases with no failure.
set -uo pipefail
cd "$(dirname "$0")/.."
out=$(bash tb/run.sh)
rc=$?
printf '%s\n' "$out"
if [ "$rc" -ne 0 ]; then
    echo "tb/check.sh: FAIL (tb/run.sh exited $rc)"
    exit 1
fi
cases=$(sed -n 's/^cases = \([0-9]*\)$/\1/p' <<<"$out")
fails=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' <<<"$out")
if [ -z "$cases" ] || [ -z "$fails" ] || [ "$cases" -lt 12 ] || [ "$fails" -ne 0 ]; then
    echo "tb/check.sh: FAIL (cases ${cases:-none}, failures ${fails:-none})"
    exit 1
fi
