* rostank_cml_div2 bench: /2 at the top of the tuning range, driven by the tank's swing
* ----------------------------------------------------------------------
* cml_div2.sp  divider ratio at the highest tank frequency
* ----------------------------------------------------------------------

.include ../spice/rostank_inductor.spice
.include ../spice/rostank_prescaler.spice

* ----------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------
* 5.3 GHz lies above the highest tank frequency of every corner in the
* tune bench's sign-off run of commit 244c8f7 (code 0 at 1.2 V: 5266.9 MHz
* at ff_hot, 5236.8 at tt, 5209.3 at ss_cold), and the drawn divider only
* lowers them. The swing is the smallest of that run's three at the same
* setting, 1.235 V differential peak at ss_cold (1.357 at tt, 1.415 at
* ff_hot), and every corner is driven with it.
* Each side's source resistance is half the tank's parallel resistance,
* Rp = Q / (2 pi f C): the coil's Q of 10 at 4.5 GHz is 11.8 at 5.3 GHz,
* and 1.69 nH of coil and leads resonate there with 0.532 pF, so Rp is
* 665 Ohm. The common mode is near vreg less the pfet pair's source-gate
* voltage; the coupling capacitors take it away.
.param f_drive   = 5.3g
.param swing     = 1.235
.param r_side    = 332
.param tank_cm   = 0.8

vdrivep   drivep 0 dc {tank_cm} sin({tank_cm} {swing/2} {f_drive} 0 0 0)
vdriven   driven 0 dc {tank_cm} sin({tank_cm} {swing/2} {f_drive} 0 0 180)
rtankp    drivep tankp {r_side}
rtankn    driven tankn {r_side}

* ----------------------------------------------------------------------
* Supplies, bias and the blocks around the divider
* ----------------------------------------------------------------------

* shared 1.8 V rail and its impedance
vsupply   supply 0 dc {vdd}
rrail     supply vdd 0.5
vground   vss 0 0

* pins of the IP through their drivers
vreference reference 0 dc 0.8
rreference reference vref 1k
ibench    vdd ibias dc 20u
rbench    vdd ibias 10meg
vpd       pd_drive 0 dc 0
rpd       pd_drive pd 1k

xbias     vdd vss ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo      vdd vss vref ibias_ldo pd vreg feedback feedback rostank_ldo

* The regulator's load is the drawn core with its decoupling and the
* core's 2.3 mA, as in the loop bench. The core's bias pin is held at vss,
* so that the core stays still and does not beat with the drive.
xcore_diode ibias_core ibias_core vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xvco      vreg vss vss corep coren bankp bankn vss vss vss vss vtune rostank_vco
xcoil     corep coren rostank_inductor
xtrunk    corep coren bankp bankn rostank_trunk
vtuning   vtune_drive 0 dc 1.2
rtuning   vtune_drive vtune 1k
icore     vreg vss 2.3m

* divider, converter and TSPC divider as the IP connects them
xprescaler vdd vss vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn out4
+ rostank_prescaler

* output pins' loads
cout2p    out2p  vss 20f
cout2n    out2n  vss 20f
cout2qp   out2qp vss 20f
cout2qn   out2qn vss 20f
cout4     out4   vss 50f

.options klu

.control
set num_threads=1
save v(tankp) v(tankn) v(out2p) v(out2n) v(out2qp) v(out2qn)

* settling cycles, then the counted ones, all of the tank
let f_tank   = 5.3e9
let nsettle  = 48
let ncycles  = 64
let ts       = nsettle/f_tank
let te       = (nsettle + ncycles + 8)/f_tank
let tstep    = 10p
tran $&tstep $&te 0 $&tstep

let vtank = v(tankp) - v(tankn)
let ratio = 2

let vdivided = v(out2p) - v(out2n)
.include ratio.inc
let error_i = ratio_error_pct
let f_i = f_divided/1e6

let vdivided = v(out2qp) - v(out2qn)
.include ratio.inc
let error_q = ratio_error_pct
let f_q = f_divided/1e6

* swings over the counted span
let drive_pp = -1
let out_pp = -1
meas tran drive_pp pp vtank from=$&ts to=$&te
let vhalf = v(out2p) - v(out2n)
meas tran out_pp pp vhalf from=$&ts to=$&te

if (error_i >= 0) & (error_q >= 0) & (drive_pp > 0) & (out_pp > 0)
  let f_mhz = f_tank/1e6
  echo "tank $&f_mhz MHz, I $&f_i MHz, Q $&f_q MHz"
  let drive_swing = drive_pp/2
  let out_swing = out_pp/2
  echo "drive_swing_v = $&drive_swing"
  echo "out_swing_v = $&out_swing"
  let error_pct = error_i
  if error_q > error_i
    let error_pct = error_q
  end
  echo "div2_error_pct = $&error_pct"
else
  echo "the divided outputs were not measured, so no ratio is printed"
end
.endc

.end
