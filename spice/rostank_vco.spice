* ----------------------------------------------------------------------
* rostank_vco.spice  VCO core, switched bank and varactor
* ----------------------------------------------------------------------

.subckt rostank_vco vreg vss ibias tankp tankn code3 code2 code1 code0 vtune
Xcore     vreg vss ibias tankp tankn                       rostank_core
Xbank     vreg vss tankp tankn code3 code2 code1 code0     rostank_bank
Xvaractor vreg vss tankp tankn vtune                       rostank_varactor
.ends rostank_vco
