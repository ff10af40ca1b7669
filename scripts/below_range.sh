#!/usr/bin/env bash
# Running rectifier below the supply range
set -uo pipefail
config=records/below_range.toml
out=build/below_range
mkdir -p "$out"
export config out

# Run one precharged efficiency testbench in its own folder
run_one() {
  corner=$1
  current=$2
  name=${corner}_$current
  echo "below: $name started"
  rm -rf "$out/$name"
  signoff sim "$config" below_range -j 1 --corner "$corner" --at ipeak="$current" \
    --at rrec=12k --at cycles=15 --out "$out/$name" > "$out/$name.log" 2>&1 \
    || echo "below: $name exited with an error" >> "$out/$name.log"
  echo "below: $name done"
}
export -f run_one

# Run 15 cycles at each corner and current, four at a time
for corner in tt slow fast; do
  for current in 125u 150u 175u 200u; do
    echo "$corner $current"
  done
done > "$out/runs.txt"
xargs -P 4 -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

# Collect the figures of every run
grep -h '^below_range ' "$out"/*.log | sort | tee "$out/summary.txt"
