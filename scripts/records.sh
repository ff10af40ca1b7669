#!/usr/bin/env bash
# Runs kept outside CI
set -euo pipefail
out=build/records
mkdir -p "$out"

# Gate edges at codes 6 to 10, typical, 12 kOhm
for code in 6 7 8 9 10; do
  echo "records: efficiency at code $code, tt, 12k"
  signoff sim signoff/renflux.toml efficiency --corner tt --at rrec=12k \
    --at code1=$code --at code2=$code --out "$out/code$code" > "$out/code$code.log" 2>&1 || true
  grep '^efficiency' "$out/code$code.log" || echo "records: code $code gave no figures"
done

# Reverse charge with the trip point about 3 mV late, typical, 15 kOhm
late=${LATE_CODE:-11}
echo "records: efficiency at code $late, tt, 15k"
signoff sim signoff/renflux.toml efficiency --corner tt --at rrec=15k \
  --at code1=$late --at code2=$late --out "$out/late" > "$out/late.log" 2>&1 || true
grep '^efficiency' "$out/late.log" || echo "records: code $late gave no figures"
