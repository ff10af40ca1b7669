#!/usr/bin/env bash
# Netlist xschem cells
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/netlist"
mkdir -p "$out" "${HOME:-/tmp}/.xschem"

for cell in "$@"; do
  rm -f "$out/$cell.spice"
  # Check the file, not the status, because xschem can exit 10 after a good netlist.
  xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$out" -N "$cell.spice" "$root/xschem/$cell.sch" >"$out/$cell.log" 2>&1 || true
  if ! grep -qi "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null || ! grep -qi '^\.ends' "$out/$cell.spice"; then
    echo "netlist: $cell failed, see $out/$cell.log" >&2
    exit 1
  fi
  echo "netlist: $cell -> build/netlist/$cell.spice"
done
