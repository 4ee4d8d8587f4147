* ----------------------------------------------------------------------
* rostank_tb.inc  whole-IP testbench around rostank
* ----------------------------------------------------------------------

.include ../spice/rostank.spice
.include ../spice/rostank_prescaler.spice
.include ../spice/rostank_inductor.spice
.include stimulus.inc

cout4     out4   0 50f

xdut vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn out4 rostank
