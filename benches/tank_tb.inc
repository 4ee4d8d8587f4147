* ----------------------------------------------------------------------
* tank_tb.inc  testbench of the blocks that load the tank
* ----------------------------------------------------------------------
* The converter and the TSPC divider do not load the tank, so the
* frequency benches leave them out. The converter's input stays on the
* I outputs as 7 fF each, a 4 x 4 um MIM in series with its input gate.
* Net names follow rostank, so xdut's probes are the same. The VCO stands
* at the deck's top level on xdut's inner nets, because the sign-off finds
* the drawn core's extracted nets (xvco.xbank_sp0_0) only for probes that
* start at the core's own instance (xvco.xbank.sp0_0).

.include ../spice/rostank_inductor.spice
.include stimulus.inc

.subckt rostank_tank vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn
xbias     vdd vss ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo      vdd vss vref ibias_ldo pd vreg feedback feedback rostank_ldo
xinductor coilp coiln rostank_inductor
xleads    coilp coiln tankp tankn vss rostank_coil_leads
xtrunk    tankp tankn bankp bankn rostank_trunk
xcml      vdd vss vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn
+ rostank_cml_div2
cinputp   out2p vss 7f
cinputn   out2n vss 7f
.ends rostank_tank

xdut vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn rostank_tank

xvco xdut.vreg vss xdut.ibias_core xdut.tankp xdut.tankn xdut.bankp xdut.bankn
+ code3 code2 code1 code0 vtune rostank_vco
