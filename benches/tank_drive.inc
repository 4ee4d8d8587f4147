* ----------------------------------------------------------------------
* tank_drive.inc  the prescaler driven by the tank's smallest swing
* ----------------------------------------------------------------------

.include ../spice/rostank_inductor.spice
.include ../spice/rostank_prescaler.spice

* ----------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------
* 5.3 GHz lies above the highest tank frequency of every corner in the
* tune bench of the clean-clone CI run of commit 33b93ec, extracted IP
* (code 0 at 1.2 V: 5258.8 MHz at ff_hot, 5227.6 at tt, 5197.9 at
* ss_cold). The swing is the smallest of that run's three at the same
* setting, 1.233 V differential peak at ss_cold (1.356 at tt, 1.416 at
* ff_hot), and every corner is driven with it.
* Each side's source resistance is half the tank's parallel resistance,
* Rp = Q / (2 pi f C): the coil's Q of 10 at 4.5 GHz is 11.8 at 5.3 GHz,
* and 1.69 nH of coil and leads resonate there with 0.532 pF, so Rp is
* 665 Ohm. The common mode is near vreg less the pfet pair's source-gate
* voltage; the coupling capacitors take it away.
.param f_drive   = 5.3g
.param swing     = 1.233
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

* The regulator's load is the drawn core with its decoupling, and a kit
* resistor in place of the core's current (about 2.1 mA at 1.45 V). The
* core's bias pin is held at vss, so that the core stays still and does
* not beat with the drive.
* ibias_core sinks into a diode of the core's own bias diode MR's size
* (W 4, L 0.15, lvt), as in the loop bench
xcore_diode ibias_core ibias_core vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xvco      vreg vss vss corep coren bankp bankn vss vss vss vss vtune rostank_vco
xcoil     corep coren rostank_inductor
xtrunk    corep coren bankp bankn rostank_trunk
vtuning   vtune_drive 0 dc 1.2
rtuning   vtune_drive vtune 1k
xcore_load vreg vss vss sky130_fd_pr__res_high_po W=1.41 L=1.7

* divider, converter and TSPC divider as the IP connects them
xprescaler vdd vss vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn out4
+ rostank_prescaler

* output pins' loads
cout2p    out2p  vss 20f
cout2n    out2n  vss 20f
cout2qp   out2qp vss 20f
cout2qn   out2qn vss 20f
cout4     out4   vss 50f
