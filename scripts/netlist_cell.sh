#!/usr/bin/env bash
# Netlist one xschem cell as a simulation subcircuit, with estimated wire loads unless it is drawn.
# usage: scripts/netlist_cell.sh [--drawn] xschem/CELL.sch build/cells/CELL.spice
set -euo pipefail
drawn=""
if [ "${1:-}" = "--drawn" ]; then
    drawn="--drawn"
    shift
fi
sch=$1
out=$2
cell=$(basename "$sch" .sch)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# xschem wants a writable HOME with a .xschem folder; CI starts with an empty one
export HOME=${HOME:-$work}
mkdir -p "$HOME/.xschem"

xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory' -o "$work" -N "$cell.raw.spice" "$sch"
test -s "$work/$cell.raw.spice" || { echo "xschem wrote no netlist for $sch" >&2; exit 1; }

mkdir -p "$(dirname "$out")"
# a drawn cell gets its wiring from the extracted layout, and LVS refuses ideal capacitors
python3 "$(dirname "$0")/wireload.py" $drawn "$work/$cell.raw.spice" > "$out.tmp"
mv "$out.tmp" "$out"
