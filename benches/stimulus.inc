* ----------------------------------------------------------------------
* stimulus.inc  supplies, pins and start-up noise around xdut
* ----------------------------------------------------------------------

* shared 1.8 V rail and its impedance
vsupply   supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rrail     supply vdd 0.5
vground   vss 0 0

* reference buffer output
vreference reference 0 dc 0.8
rreference reference vref 1k

* bias current from the bench, with its output resistance
ibench    vdd ibias dc 20u
rbench    vdd ibias 10meg

* static pins through their drivers; control blocks rewrite the PWLs
vpd       pd_drive 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
rpd       pd_drive pd 1k
vcode3    code3_drive 0 pwl(0 0 1n 0)
rcode3    code3_drive code3 1k
vcode2    code2_drive 0 pwl(0 0 1n 0)
rcode2    code2_drive code2 1k
vcode1    code1_drive 0 pwl(0 0 1n 0)
rcode1    code1_drive code1 1k
vcode0    code0_drive 0 pwl(0 0 1n 0)
rcode0    code0_drive code0 1k
vtuning   vtune_drive 0 pwl(0 0.7 1n 0.7)
rtuning   vtune_drive vtune 1k

* tank noise that starts the oscillator, about 1 mV on the tank. Its steps
* are offset from the whole nanoseconds where the PWL edges sit, because
* coinciding breakpoints stopped runs with a timestep too small.
inoise    xdut.tankp xdut.tankn dc 0 trrandom(2 1n 0.37n 2u 0)

* next stages of the /2 outputs
cout2p    out2p  0 20f
cout2n    out2n  0 20f
cout2qp   out2qp 0 20f
cout2qn   out2qn 0 20f
