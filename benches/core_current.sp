* rostank core current bench: balanced and oscillating core current
* ----------------------------------------------------------------------
* core_current.sp  core current at balance and once settled
* ----------------------------------------------------------------------

* the core's neighbours, each extracted from its layout; the core's own
* children from their schematics, for the meters below
.include ../build/layout/rostank_bias.pex.spice
.include ../build/layout/rostank_ldo.pex.spice
.include ../build/layout/rostank_cml_div2.pex.spice
.include ../build/netlist/rostank_vco.spice
.include ../spice/rostank_inductor.spice
.include stimulus.inc
.options klu

* The VCO is assembled here from its three children's schematics as in
* rostank_vco, so that 0 V meters can sit in the core's own leads. The vreg
* meter carries the core's current alone, not the bank's and varactor's
* dividers, and the tank meters give the core's admittance. The bank hangs
* on the trunk estimate and the coil on its leads, as in the drawn core.
.subckt rostank_metered vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn
xbias     vdd vss ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo      vdd vss vref ibias_ldo pd vreg feedback feedback rostank_ldo
vmeter    vreg vreg_core 0
vcorep    tankp tankp_core 0
vcoren    tankn tankn_core 0
xcore     vreg_core vss ibias_core tankp_core tankn_core rostank_core
xbank     vreg vss bankp bankn code3 code2 code1 code0 rostank_bank
xvaractor vreg vss tankp tankn vtune rostank_varactor
cwirep    tankp vss   130f
cwiren    tankn vss   130f
cwirepn   tankp tankn 5f
xinductor coilp coiln rostank_inductor
xleads    coilp coiln tankp tankn vss rostank_coil_leads
xtrunk    tankp tankn bankp bankn rostank_trunk
xcml      vdd vss vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn
+ rostank_cml_div2
cinputp   out2p vss 7f
cinputn   out2n vss 7f
.ends rostank_metered

xdut vdd vss vref ibias pd code3 code2 code1 code0 vtune
+ out2p out2n out2qp out2qn rostank_metered

* differential test current for the small-signal loop gain
iprobe    xdut.tankn xdut.tankp dc 0 ac 1

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.ibias_core) v.xdut.vmeter#branch v.xdut.vcorep#branch v.xdut.vcoren#branch

* balanced operating point, powered up at code 11 and 0.2 V
let supply_level = @vsupply[dc]
compose pd_on values 0 0 1 0
compose pin_high values 0 $&supply_level 1 $&supply_level
compose pin_low values 0 0 1 0
compose tune_low values 0 0.2 1 0.2
alter @vpd[pwl] = pd_on
alter @vcode3[pwl] = pin_high
alter @vcode1[pwl] = pin_high
alter @vcode0[pwl] = pin_high
alter @vtuning[pwl] = tune_low
op
let core_balanced_ma = 1000*v.xdut.vmeter#branch
let ibias_core_v = v(xdut.ibias_core)
echo "core_balanced_ma = $&core_balanced_ma"
echo "core bias diode at $&ibias_core_v V"

* loop gain at the tank's resonance, the core's negative conductance
* against the rest of the tank's loss
ac lin 301 2.4g 4.2g
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let ytotal = 1/vdiff
let ycore = (v.xdut.vcorep#branch - v.xdut.vcoren#branch)/2/vdiff
let zmag = mag(vdiff)
let best = 0
let index = 0
while index < length(zmag)
  if zmag[index] > zmag[best]
    let best = index
  end
  let index = index + 1
end
let resonance_mhz = real(frequency[best])/1e6
let core_conductance = real(ycore[best])
let tank_conductance = real(ytotal[best]) - core_conductance
let loop_gain = -core_conductance/tank_conductance
echo "resonance_mhz = $&resonance_mhz"
echo "loop_gain = $&loop_gain"

* power-down release at code 0 and 0.7 V, current over the last 50 ns.
* Current is not a frequency, so a 10 ps step serves.
compose pd_release values 0 $&supply_level 2n $&supply_level 2.2n 0
compose tune_mid values 0 0.7 1 0.7
alter @vpd[pwl] = pd_release
alter @vcode3[pwl] = pin_low
alter @vcode1[pwl] = pin_low
alter @vcode0[pwl] = pin_low
alter @vtuning[pwl] = tune_mid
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
