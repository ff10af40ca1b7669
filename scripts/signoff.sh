#!/usr/bin/env bash
# Whole sign-off run
set -uo pipefail
config=$1
log=build/signoff.log
mkdir -p build

# Run every check and keep the log
start=$(date +%s)
signoff run "$config" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
echo "signoff: wall time $(( $(date +%s) - start )) s"

# Print the open items
echo
echo "Open items (signoff/pending):"
grep -v '^\s*\(#\|$\)' signoff/pending || true

# Fail on FAIL or ERROR, or on a missing verdict
verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -n 1)
echo "signoff: verdict '${verdict:-none}', exit $status"
case "$verdict" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$status" -eq 0 ] || exit 1 ;;
  *) exit 1 ;;
esac
