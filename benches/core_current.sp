* rostank core current bench: balanced and oscillating core current
* ----------------------------------------------------------------------
* core_current.sp  core current at balance and once settled
* ----------------------------------------------------------------------

* the core's neighbours, from their schematics
.include ../build/netlist/rostank_bias.spice
.include ../build/netlist/rostank_ldo.spice
.include ../build/netlist/rostank_cml_div2.spice
.include ../build/netlist/rostank_vco.spice
.include ../spice/rostank_inductor.spice
.include stimulus.inc
.options klu

* The VCO is assembled here from its three children as in rostank_vco, so
* that a 0 V meter can sit in the core's own vreg lead. The meter carries
* the core's current alone, not the bank's and varactor's dividers.
.subckt rostank_metered vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn
xbias     vdd vss ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo      vdd vss vref ibias_ldo pd vreg feedback feedback rostank_ldo
vmeter    vreg vreg_core 0
xcore     vreg_core vss ibias_core tankp tankn rostank_core
xbank     vreg vss tankp tankn code3 code2 code1 code0 rostank_bank
xvaractor vreg vss tankp tankn vtune rostank_varactor
cwirep    tankp vss   130f
cwiren    tankn vss   130f
cwirepn   tankp tankn 5f
xinductor tankp tankn rostank_inductor
xcml      vdd vss vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn
+ rostank_cml_div2
cinputp   out2p vss 7f
cinputn   out2n vss 7f
.ends rostank_metered

xdut vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn rostank_metered

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.ibias_core) v.xdut.vmeter#branch

* balanced operating point, powered up
compose pd_on values 0 0 1 0
alter @vpd[pwl] = pd_on
op
let core_balanced_ma = 1000*v.xdut.vmeter#branch
let ibias_core_v = v(xdut.ibias_core)
echo "core_balanced_ma = $&core_balanced_ma"
echo "core bias diode at $&ibias_core_v V"

* power-down release at code 0 and 0.7 V, current over the last 50 ns.
* Current is not a frequency, so a 10 ps step serves.
let supply_level = @vsupply[dc]
compose pd_release values 0 $&supply_level 2n $&supply_level 2.2n 0
alter @vpd[pwl] = pd_release
tran 10p 250n 0 10p
let core_average = 0
let tank_swing = 0
meas tran core_average avg v.xdut.vmeter#branch from=200n to=250n
meas tran tank_swing pp v(xdut.tankp) from=240n to=250n
let core_settled_ma = 1000*core_average
echo "core_settled_ma = $&core_settled_ma"
echo "swing_v = $&tank_swing"
.endc

.end
