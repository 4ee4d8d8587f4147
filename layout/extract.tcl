# ----------------------------------------------------------------------
# extract.tcl  flat capacitance extraction of one drawn block
# ----------------------------------------------------------------------

# the block is named by the environment variable CELL
set cell $::env(CELL)
set out [file normalize [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]]

gds read $out/$cell.gds
load $cell

# flattened first, so that every finger of a generated device lies in one
# cell and the wiring between the cells is seen whole
flatten ${cell}_flat
load ${cell}_flat

# the .ext files are written in the working folder
cd $out
extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $out/$cell.flat.spice
quit -noprompt
