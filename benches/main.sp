* rostank main run: the whole IP at the typical corner
* ----------------------------------------------------------------------
* main.sp  frequency, swing and current at tt
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg) vsupply#branch

* code 5 at mid tuning, one settled window
let npoints  = 2
let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
compose point_code  values 5 5
compose point_vtune values 0.7 0.7
compose point_time  values 250n 20n
.include schedule.inc
tran 4p $&tstop 0 4p
.include points.inc

let tcurrent = tstop - twindow
let supply_current = 0
meas tran supply_current avg vsupply#branch from=$&tcurrent to=$&tstop
let idd_ma = -1000*supply_current
let vreg_final = v(xdut.vreg)[length(time) - 1]
* figures only with the tank oscillating and settled in both windows
if ncounted = npoints
  echo "code 5, vtune 0.7 V: $&fm MHz, swing $&swing V, vreg $&vreg_final V, supply current $&idd_ma mA"
  echo "f_mhz = $&fm"
  echo "swing_v = $&swing"
  echo "vreg_v = $&vreg_final"
  echo "idd_ma = $&idd_ma"
else
  echo "only $&ncounted of $&npoints points counted, so nothing is printed"
end
.endc

.end
