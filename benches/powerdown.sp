* rostank power-down bench: the IP's own supply current with pd held high
* ----------------------------------------------------------------------
* powerdown.sp  power-down current of the whole IP
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
save vsupply#branch v(vdd) v(ibias) v(xdut.vreg)

* pd high from the start
let supply_level = @vsupply[dc]
let pd_pwl = vector(4)
let pd_pwl[0] = 0
let pd_pwl[1] = supply_level
let pd_pwl[2] = 1
let pd_pwl[3] = supply_level
alter @vpd[pwl] = pd_pwl

* The current is taken from a transient, because a failed operating point
* silently turns into a transient one. Nothing oscillates, so the step is
* coarse, and the run is long enough for the off nodes to settle.
let tstop   = 20u
let tfirst  = 10u
let tmiddle = 15u
tran 1n $&tstop 0 20n

* IP current is the supply's less the bias pin's, which the bench's own
* 20 uA source and its 10 MOhm carry into ibias
let ibias_pin = @ibench[dc] + (v(vdd) - v(ibias))/@rbench[resistance]
let ip_current = -vsupply#branch - ibias_pin
let current_early = 0
let current_late = 0
let pin_late = 0
let vreg_late = 0
meas tran current_early avg ip_current from=$&tfirst to=$&tmiddle
meas tran current_late avg ip_current from=$&tmiddle to=$&tstop
meas tran pin_late avg ibias_pin from=$&tmiddle to=$&tstop
meas tran vreg_late avg v(xdut.vreg) from=$&tmiddle to=$&tstop
let ip_current_ua = 1e6*current_late
let ibias_pin_ua = 1e6*pin_late
let vreg_mv = 1000*vreg_late
let drift_pct = 100
if current_late > 0
  let drift_pct = 100*abs(current_late - current_early)/current_late
end
echo "power-down: IP $&ip_current_ua uA, bias pin $&ibias_pin_ua uA, vreg $&vreg_mv mV, halves differ by $&drift_pct %"

* figures only once the current has settled
if (current_late > 0) & (drift_pct < 2)
  echo "ip_current_ua = $&ip_current_ua"
  echo "ibias_pin_ua = $&ibias_pin_ua"
else
  echo "the power-down current did not settle, so no figure is printed"
end
.endc

.end
