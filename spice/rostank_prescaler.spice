* ----------------------------------------------------------------------
* rostank_prescaler.spice  divide-by-2 and divide-by-4 prescaler
* ----------------------------------------------------------------------

.subckt rostank_prescaler vdd vss vreg ibias pd tankp tankn out2p out2n
+ out2qp out2qn out4

* divide-by-2, I on the master latch
xcml vdd vss vreg ibias pd tankp tankn out2p out2n out2qp out2qn
+ rostank_cml_div2

* divide-by-4 from the I pair
xconv vdd vss pd out2p out2n clock rostank_cml2cmos
xtspc vdd vss pd clock out4 rostank_tspc_div2

.ends rostank_prescaler
