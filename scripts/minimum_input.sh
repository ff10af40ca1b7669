#!/usr/bin/env bash
# Least transducer current for active operation
set -uo pipefail
export config=records/minimum_input.toml
out=build/minimum
mkdir -p "$out"
corners="tt slow fast"
# The first list brackets each corner's edge in 30 cycles. The second one
# refines it in 60 cycles, the start-up testbench's window, because a
# current near the edge wakes late.
first_list="100u 150u 200u 250u"
second_list="175u 215u 230u"
part=${1:-all}

# Run one cold start in its own folder
run_one() {
  name=$1
  corner=$2
  current=$3
  cycles=$4
  echo "minimum: $name started"
  rm -rf "build/minimum/$name"
  signoff sim "$config" minimum_start -j 1 --corner "$corner" \
    --at ipeak="$current" --at rrec=12k --at cycles="$cycles" --out "build/minimum/$name" \
    > "build/minimum/$name.log" 2>&1 || echo "minimum: $name exited with an error" >> "build/minimum/$name.log"
  echo "minimum: $name done"
}
export -f run_one

# List the runs (name, corner, peak current, cycles) and run three at a time.
# The argument first or second runs one list, summary none.
if [ "$part" != summary ]; then
  for corner in $corners; do
    if [ "$part" != second ]; then
      for current in $first_list; do
        echo "${corner}_$current $corner $current 30"
      done
    fi
    if [ "$part" != first ]; then
      for current in $second_list; do
        echo "${corner}_$current $corner $current 60"
      done
    fi
  done > "$out/runs_$part.txt"
  xargs -P 3 -L 1 bash -c 'run_one "$@"' _ < "$out/runs_$part.txt"
fi

# Summarize every run of both lists
python3 -m renflux.minimum "$out" $corners -- $first_list $second_list | tee "$out/summary.txt"
