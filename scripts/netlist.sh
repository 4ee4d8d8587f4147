#!/bin/sh
# ----------------------------------------------------------------------
# netlist.sh  xschem leaf schematic to SPICE subcircuit
# ----------------------------------------------------------------------
# usage: netlist.sh SCHEMATIC OUTPUT
set -eu

schematic=$1
output=$2
cell=$(basename "$schematic" .sch)
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc

# xschem exits 1 with no netlist where HOME has no .xschem
mkdir -p "$HOME/.xschem" "$(dirname "$output")"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

xschem --rcfile "$rcfile" -n -s -q -x --tcl 'set undo_type memory' \
    -o "$work" "$schematic" >"$work/xschem.log" 2>&1 || true
if [ ! -s "$work/$cell.spice" ]; then
    cat "$work/xschem.log" >&2
    echo "netlist.sh: no netlist for $schematic" >&2
    exit 1
fi

# the top level comes out commented; make it a subcircuit
{
    echo "* $cell: generated from xschem/$cell.sch by scripts/netlist.sh"
    sed -e '/^\*\* sch_path/d' \
        -e 's/^\*\*\.subckt/.subckt/' \
        -e 's/^\*\*\.ends/.ends/' \
        -e '/^\.end$/d' "$work/$cell.spice"
} >"$output"

grep -q "^\.subckt $cell " "$output" || {
    echo "netlist.sh: $output holds no .subckt $cell" >&2
    exit 1
}
