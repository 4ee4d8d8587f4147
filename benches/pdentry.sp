* rostank power-down entry bench: device voltages over entry and release
* ----------------------------------------------------------------------
* pdentry.sp  power-down entry and release from oscillation
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsupply#branch v(vdd) v(vss) v(ibias) v(pd) v(vref) v(xdut.tankp) v(xdut.tankn)
save v(xdut.ibias_ldo) v(xdut.ibias_core) v(xdut.ibias_cml) v(xdut.vreg) v(xdut.feedback)
save v(xdut.xbias.a0) v(xdut.xbias.a1) v(xdut.xbias.a2) v(xdut.xbias.a3)
save v(xdut.xbias.m1) v(xdut.xbias.m2) v(xdut.xbias.pb) v(xdut.xbias.vcas)
save v(xdut.xbias.pdb) v(xdut.xbias.pdd) v(xdut.xbias.pdl)
save v(xdut.xldo.tail) v(xdut.xldo.n0) v(xdut.xldo.n1) v(xdut.xldo.p5) v(xdut.xldo.x)
save v(xdut.xldo.ng) v(xdut.xldo.pbias) v(xdut.xldo.pdb) v(xdut.xldo.pda) v(xdut.xldo.pdk)

* release at 2.1 ns, entry after 400 ns of oscillation, release again
let supply_level = @vsupply[dc]
let t_entry   = 400n
let t_return  = 12u
let t_end     = 12.4u
let pd_pwl = vector(14)
let pd_pwl[0]  = 0
let pd_pwl[1]  = supply_level
let pd_pwl[2]  = 2n
let pd_pwl[3]  = supply_level
let pd_pwl[4]  = 2.2n
let pd_pwl[5]  = 0
let pd_pwl[6]  = t_entry
let pd_pwl[7]  = 0
let pd_pwl[8]  = t_entry + 200p
let pd_pwl[9]  = supply_level
let pd_pwl[10] = t_return
let pd_pwl[11] = supply_level
let pd_pwl[12] = t_return + 200p
let pd_pwl[13] = 0
alter @vpd[pwl] = pd_pwl

* Oscillation limits the step by truncation error alone. In power-down
* nothing moves fast, so the 1 ns ceiling keeps the 11.6 us hold cheap.
tran 1n $&t_end

* every node of both blocks for the stress measurement
wrdata stress_wave.txt v(vdd) v(vss) v(ibias) v(pd) v(vref) v(xdut.ibias_ldo)
+ v(xdut.ibias_core) v(xdut.ibias_cml) v(xdut.vreg) v(xdut.feedback)
+ v(xdut.xbias.a0) v(xdut.xbias.a1) v(xdut.xbias.a2) v(xdut.xbias.a3)
+ v(xdut.xbias.m1) v(xdut.xbias.m2) v(xdut.xbias.pb) v(xdut.xbias.vcas)
+ v(xdut.xbias.pdb) v(xdut.xbias.pdd) v(xdut.xbias.pdl)
+ v(xdut.xldo.tail) v(xdut.xldo.n0) v(xdut.xldo.n1) v(xdut.xldo.p5) v(xdut.xldo.x)
+ v(xdut.xldo.ng) v(xdut.xldo.pbias) v(xdut.xldo.pdb) v(xdut.xldo.pda) v(xdut.xldo.pdk)

* oscillation before entry, so that entry starts from a running core
let vtank = v(xdut.tankp) - v(xdut.tankn)
let swing_entry = -1
meas tran swing_entry pp vtank from=350n to=$&t_entry

* IP current after entry, the bias pin's current apart
let ibias_pin = @ibench[dc] + (v(vdd) - v(ibias))/@rbench[resistance]
let ip_current = -vsupply#branch - ibias_pin
let current_early = 0
let current_late = 0
meas tran current_early avg ip_current from=8u to=10u
meas tran current_late avg ip_current from=10u to=$&t_return
let drift_pct = 100
if current_late > 0
  let drift_pct = 100*abs(current_late - current_early)/current_late
end
let entry_current_ua = 1e6*current_late
echo "tank swing before entry $&swing_entry V, IP current after entry $&entry_current_ua uA, halves differ by $&drift_pct %"

* swing after the second release, to show that the core restarted
let swing_return = -1
let t_check = t_end - 50n
meas tran swing_return pp vtank from=$&t_check to=$&t_end
echo "tank swing after the second release $&swing_return V"

if (swing_entry > 0.5) & (current_late > 0) & (drift_pct < 5)
  echo "entry_current_ua = $&entry_current_ua"
else
  echo "the core did not run before entry or the current did not settle, so no current is printed"
end
if swing_return < 0.5
  echo "the core did not restart after the second release"
end
.endc

.end
