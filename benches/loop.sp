* rostank loop bench: regulator loop gain, broken between tap and feedback
* ----------------------------------------------------------------------
* loop.sp  regulator phase margin at one load current
* ----------------------------------------------------------------------

* iload comes from the row's "at" list

* supply, bias and static inputs
vdd      vdd          0            {vdd}
iibias   vdd          ibias        20u
ribias   vdd          ibias        100meg
vref     vref_source  0            0.8
rvref    vref_source  vref         10k
vpd      pd_source    0            0
rpd      pd_source    pd           10k

xbias    vdd 0 ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo     vdd 0 vref ibias_ldo pd vreg tap feedback rostank_ldo

* the other bias outputs sink into diodes like their blocks' own
xcore_diode ibias_core ibias_core 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcml_diode  ibias_cml  ibias_cml  0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* loop break: closed at DC through the inductor, opened to AC by it
lbreak   tap          feedback     1e6
cinject  inject       feedback     1
vinject  inject       0            dc 0 ac 1

* load: the core's current as a sink, and its capacitance on vreg
iload    vreg         0            {iload}
ccore    vreg         0            2p

.control
set num_threads=1
save v(tap) v(feedback)
ac dec 40 10 1g

let gain = -v(tap)/v(feedback)
let gain_db = db(gain)
let phase = 180/pi*ph(gain)

* the highest crossing of 0 dB decides stability
meas ac ugf when gain_db=0 fall=last
meas ac phase_at_ugf find phase at=ugf
meas ac dc_gain find gain_db at=10

* gain margin where the unwrapped lag first reaches 180 degrees
let lag = 180/pi*cph(gain)
meas ac f180 when lag=-180
meas ac gain_at_f180 find gain_db at=f180
let gain_margin = -gain_at_f180

* phase is wrapped to -180..180, so a lag beyond 180 degrees reads positive
let margin = phase_at_ugf + 180
if phase_at_ugf > 0
  let margin = phase_at_ugf - 180
end
echo "phase_margin_deg = $&margin"
let ugf_mhz = ugf/1e6
echo "unity_gain_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_gain"
echo "gain_margin_db = $&gain_margin"
.endc

.end
