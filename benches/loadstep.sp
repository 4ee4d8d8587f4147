* rostank load step bench: vreg through a 0.5 to 8 mA step and back
* ----------------------------------------------------------------------
* loadstep.sp  regulator excursion and settling under a load step
* ----------------------------------------------------------------------

.include ../spice/rostank_inductor.spice

* supply, bias and static inputs, each through its source impedance
vsupply  supply       0            {vdd}
rrail    supply       vdd          0.5
iibias   vdd          ibias        20u
ribias   vdd          ibias        10meg
vref     vref_source  0            0.8
rvref    vref_source  vref         1k
vpd      pd_source    0            0
rpd      pd_source    pd           1k
vtuning  vtune_source 0            0.7
rtuning  vtune_source vtune        1k

xbias    vdd 0 ibias pd ibias_ldo ibias_core ibias_cml rostank_bias
xldo     vdd 0 vref ibias_ldo pd vreg feedback feedback rostank_ldo

* the other bias outputs sink into diodes like their blocks' own
xcore_diode ibias_core ibias_core 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcml_diode  ibias_cml  ibias_cml  0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Load: the drawn core with its bias pin at vss, as in the loop bench, and
* a sink at the bench level that steps with 10 ns edges.
xvco     vreg 0 0 tankp tankn bankp bankn 0 0 0 0 vtune rostank_vco
xcoil    tankp tankn rostank_inductor
xtrunk   tankp tankn bankp bankn rostank_trunk
iload    vreg 0 pwl(0 0.5m 100n 0.5m 110n 8m 3u 8m 3.01u 0.5m)

.control
set num_threads=1
save v(vreg)
tran 1n 6u 0 1n

let t_up   = 100n
let t_down = 3u
let band   = 2m

* levels settled before each edge and at the end
let level_light = 0
let level_heavy = 0
let level_final = 0
meas tran level_light avg v(vreg) from=50n to=$&t_up
meas tran level_heavy avg v(vreg) from=2.8u to=$&t_down
meas tran level_final avg v(vreg) from=5.8u to=6u

* excursions from the level before each edge
let dip = 0
let peak = 0
meas tran dip min v(vreg) from=$&t_up to=$&t_down
meas tran peak max v(vreg) from=$&t_down to=6u
let undershoot_mv = 1000*(level_light - dip)
let overshoot_mv = 1000*(peak - level_heavy)
let regulation_mv = 1000*(level_light - level_heavy)

* settling: the last time vreg leaves a 2 mV band round its next level
let away_heavy = abs(v(vreg) - level_heavy)
let away_final = abs(v(vreg) - level_final)
let t_out_up = -1
let t_out_down = -1
meas tran t_out_up when away_heavy=$&band fall=last from=$&t_up to=$&t_down
meas tran t_out_down when away_final=$&band fall=last from=$&t_down to=6u
echo "vreg $&level_light V at 0.5 mA, $&level_heavy V at 8 mA"
echo "load_regulation_mv = $&regulation_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
if (t_out_up > t_up) & (t_out_up < 2.7u)
  let settle_up_ns = 1e9*(t_out_up - t_up)
  echo "settle_up_ns = $&settle_up_ns"
else
  echo "vreg did not settle within 2 mV before the end of the 8 mA step"
end
if (t_out_down > t_down) & (t_out_down < 5.7u)
  let settle_down_ns = 1e9*(t_out_down - t_down)
  echo "settle_down_ns = $&settle_down_ns"
else
  echo "vreg did not settle within 2 mV before the end of the run"
end
.endc

.end
