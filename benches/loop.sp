* rostank loop bench: regulator loop gain through a double-injection probe
* ----------------------------------------------------------------------
* loop.sp  regulator phase and gain margin at one load current
* ----------------------------------------------------------------------

* iload comes from the row's "at" list

.include ../spice/rostank_inductor.spice

* supply, bias and static inputs
vdd      vdd          0            {vdd}
iibias   vdd          ibias        20u
ribias   vdd          ibias        100meg
vref     vref_source  0            0.8
rvref    vref_source  vref         10k
vpd      pd_source    0            0
rpd      pd_source    pd           10k
vtuning  vtune_source 0            0.7
rtuning  vtune_source vtune        1k

xbias    vdd 0 ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo     vdd 0 vref ibias_ldo pd vreg tap feedback rostank_ldo

* the other bias outputs sink into diodes like their blocks' own
xcore_diode ibias_core ibias_core 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcml_diode  ibias_cml  ibias_cml  0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Load: the drawn core with its decoupling on vreg, and the sink. The core's
* bias pin is held at vss, so that the sink alone sets the load current.
xvco     vreg 0 0 tankp tankn bankp bankn 0 0 0 0 vtune rostank_vco
xcoil    tankp tankn rostank_inductor
xtrunk   tankp tankn bankp bankn rostank_trunk
iload    vreg         0            {iload}

* probe at the break: the gate stays on the tap through a 0 V source
vprobe   feedback     tap          dc 0 ac 0
iprobe   0            feedback     dc 0 ac 0

.control
set num_threads=1
save v(tap) v(feedback) vprobe#branch

* voltage injection, then current injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 10g
let tv = -v(tap)/v(feedback)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 10g
let driver_current = -vprobe#branch
let ti = -driver_current/(driver_current + 1)
let tv = ac1.tv

* Middlebrook's double injection
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
let phase = 180/pi*ph(gain)
let lag = 180/pi*cph(gain)

* the highest crossing of 0 dB decides stability
let ugf = -1
let phase_at_ugf = 0
let dc_gain = 0
meas ac ugf when gain_db=0 fall=last
meas ac phase_at_ugf find phase at=ugf
meas ac dc_gain find gain_db at=10

* gain margin where the unwrapped lag first reaches 180 degrees
let f180 = -1
let gain_at_f180 = 0
meas ac f180 when lag=-180
meas ac gain_at_f180 find gain_db at=f180

* phase is wrapped to -180..180, so a lag beyond 180 degrees reads positive
if ugf > 0
  let margin = phase_at_ugf + 180
  if phase_at_ugf > 0
    let margin = phase_at_ugf - 180
  end
  let ugf_mhz = ugf/1e6
  echo "phase_margin_deg = $&margin"
  echo "unity_gain_mhz = $&ugf_mhz"
  echo "dc_loop_gain_db = $&dc_gain"
else
  echo "the loop gain never crossed 0 dB, so no phase margin is printed"
end
if (f180 > 0) & (ugf > 0)
  let gain_margin = -gain_at_f180
  let f180_mhz = f180/1e6
  echo "gain_margin_db = $&gain_margin"
  echo "phase_crossover_mhz = $&f180_mhz"
else
  echo "the lag never reached 180 degrees below 10 GHz, so no gain margin is printed"
end
.endc

.end
