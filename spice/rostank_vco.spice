* ----------------------------------------------------------------------
* rostank_vco.spice  VCO core, switched bank and varactor
* ----------------------------------------------------------------------

* The bank sits on trunks of its own (bankp, bankn), which the coil's leads
* join outside the cell, so that the trunk's inductance can stand in series
* with the bank alone (rostank_trunk).

.subckt rostank_vco vreg vss ibias tankp tankn bankp bankn code3 code2 code1 code0
+ vtune
Xcore     vreg vss ibias tankp tankn                       rostank_core
Xbank     vreg vss bankp bankn code3 code2 code1 code0     rostank_bank
Xvaractor vreg vss tankp tankn vtune                       rostank_varactor
.ends rostank_vco
