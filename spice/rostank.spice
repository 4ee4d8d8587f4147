* ----------------------------------------------------------------------
* rostank.spice  wideband LC VCO IP, top level
* ----------------------------------------------------------------------

.subckt rostank vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn out4

* bias distribution
xbias     vdd vss ibias pd ibias_ldo ibias_core ibias_cml rostank_bias

* core regulator; tap and feedback are one net here and open only in the loop bench
xldo      vdd vss vref ibias_ldo pd vreg feedback feedback rostank_ldo

* oscillator, its off-core inductor and the wire inductance on both sides
* of the cell's edge
xvco      vreg vss ibias_core tankp tankn bankp bankn code3 code2 code1 code0 vtune
+ rostank_vco
xinductor coilp coiln rostank_inductor
xleads    coilp coiln tankp tankn vss rostank_coil_leads
xtrunk    tankp tankn bankp bankn rostank_trunk

* dividers
xprescaler vdd vss vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn out4
+ rostank_prescaler

.ends rostank
