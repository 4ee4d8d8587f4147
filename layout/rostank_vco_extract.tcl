# ----------------------------------------------------------------------
# rostank_vco_extract.tcl  flat capacitance extraction of the drawn core
# ----------------------------------------------------------------------

set out [file normalize [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]]

gds read $out/rostank_vco.gds
load rostank_vco

# flattened first, so that every finger of a generated device lies in one
# cell and the wiring between the cells is seen whole
flatten rostank_vco_flat
load rostank_vco_flat

# the .ext files are written in the working folder
cd $out
extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $out/rostank_vco.flat.spice
quit -noprompt
