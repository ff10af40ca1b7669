#!/usr/bin/env bash
# Whole sign-off run of each configuration
set -uo pipefail
mkdir -p build
failed=0
verdicts=()

for config in "$@"; do
  name=$(basename "$config" .toml)
  log=build/signoff_$name.log

  # Run every check and keep the log
  echo "signoff: running $config"
  start=$(date +%s)
  signoff run "$config" 2>&1 | tee "$log"
  status=${PIPESTATUS[0]}
  echo "signoff: $name took $(( $(date +%s) - start )) s of wall time"

  # Print the CPU time of each testbench
  echo "signoff: CPU time of each testbench of $name"
  python3 -m renflux.cputime "build/signoff/$name" || failed=1

  # Keep the verdict, and fail on FAIL, ERROR or a missing verdict
  verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -n 1)
  verdicts+=("$name: ${verdict:-no verdict}, exit $status")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$status" -eq 0 ] || failed=1 ;;
    *) failed=1 ;;
  esac
done

# Print the open items and every verdict
echo
echo "Open items (signoff/pending):"
grep -v '^\s*\(#\|$\)' signoff/pending || true
echo
for line in "${verdicts[@]}"; do
  echo "signoff: $line"
done
exit $failed
