#!/usr/bin/env bash
# Loss model sweeps of load and Ip at three corners, checked at transistor points
set -uo pipefail
out=build/sweeps
rm -rf "$out"
mkdir -p "$out/points"
corners="tt slow fast"

# Read the block parameters at each corner, three corners at once
model_one() {
  corner=$1
  echo "sweeps: model parameters at $corner"
  signoff sim signoff/renflux.toml model -j 1 --corner "$corner" --out "build/sweeps/model_$corner" \
    > "build/sweeps/model_$corner.log" 2>&1 || echo "sweeps: model bench at $corner failed" >&2
}
export -f model_one
printf '%s\n' $corners | xargs -P 3 -I {} bash -c 'model_one {}'

# Run the model over both sweeps at each corner
tables=()
for corner in $corners; do
  parameters=$(find "$out/model_$corner" -name model_parameters.json | head -n 1)
  if [ -z "$parameters" ]; then
    echo "sweeps: no model parameters at $corner, see $out/model_$corner.log" >&2
    exit 1
  fi
  python3 -m renflux.sweeps model "$parameters" "$corner" "$out/model_$corner.csv" || exit 1
  tables+=("$out/model_$corner.csv")
done
cat "${tables[@]}" | awk 'NR == 1 || !/^corner,/' > "$out/model.csv"

# Run the efficiency testbench at each transistor point, started at the
# model's output (at most 1.55 V) for the cycles that the model plans
point_one() {
  name=$1 corner=$2 rrec=$3 ip=$4
  options=(--at "rrec=$rrec" --at "ipeak=$ip" --at code1=8 --at code2=8)
  start="" cycles=""
  read -r start cycles < <(python3 -m renflux.sweeps start build/sweeps/model.csv "$name" 2>/dev/null)
  if [ -n "$start" ] && [ -n "$cycles" ]; then
    options+=(--at "vstart=$start" --at "cycles=$cycles")
    echo "sweeps: transistors at $name, starting at $start V for $cycles cycles"
  else
    echo "sweeps: transistors at $name with the testbench's own start, the model has no plan"
  fi
  signoff sim signoff/renflux.toml efficiency -j 1 --corner "$corner" "${options[@]}" \
    --out "build/sweeps/points/$name" > "build/sweeps/points/$name.log" 2>&1 \
    || echo "sweeps: $name exited with an error" >> "build/sweeps/points/$name.log"
}
export -f point_one
python3 -m renflux.sweeps points > "$out/points.txt" || exit 1
xargs -P 4 -L 1 bash -c 'point_one "$@"' _ < "$out/points.txt"

# Compare, keep the record and draw the plots
python3 -m renflux.sweeps compare "${tables[@]}" --points "$out/points" \
  --record records/sweeps.toml --plots doc | tee "$out/summary.txt"
