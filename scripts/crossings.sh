#!/usr/bin/env bash
# Block testbenches at the crossings of the specification's ranges
set -uo pipefail
config=records/crossings.toml
out=build/crossings
rm -rf "$out"
mkdir -p "$out"
corners="ss_hot ff_cold ff_hot_low ss_passives_low ff_passives_high"

# List the runs, one a line: name, bench and its options
{
  for corner in $corners; do
    echo "power_path_$corner power_path --corner $corner"
    echo "phase_gen_$corner phase_gen --corner $corner"
    echo "bias_startup_$corner bias_startup --corner $corner"
    echo "trim_$corner trim --corner $corner --samples 0"
    echo "efficiency_$corner efficiency --corner $corner --at rrec=12k"
  done
  echo "efficiency_late_ff_cold efficiency --corner ff_cold --at rrec=15k --at code1=11 --at code2=11"
} > "$out/runs.txt"

# Run four at a time, each in its own folder
run_one() {
  name=$1
  shift
  echo "crossings: $name"
  signoff sim records/crossings.toml "$@" --out "build/crossings/$name" > "build/crossings/$name.log" 2>&1 \
    || echo "crossings: $name exited with an error" >> "build/crossings/$name.log"
}
export -f run_one
xargs -P 4 -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

# Collect every figure line and every row verdict
for log in "$out"/*.log; do
  echo "== $(basename "$log" .log)"
  grep -E '^(power_path|phase_gen|bias_startup|trim|efficiency) |^row |error|Error' "$log" || echo "no figures"
done | tee "$out/summary.txt"
