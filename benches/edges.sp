* rostank edges bench: code 11 and code 0 at both tuning ends
* ----------------------------------------------------------------------
* edges.sp  tuning edges at the temperature extremes
* ----------------------------------------------------------------------

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

* code 11 at both ends, then code 0 at both ends. The step to code 0 turns
* 11 units off, and the frequency takes about 170 ns to come within
* 0.03 % after it.
let npoints  = 4
let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
let dwell       = 30n
let unit_dwell  = 13n
let vtune_dwell = 60n
compose point_code  values 11 11 0 0
compose point_vtune values 0.2 1.2 1.2 0.2
let point_time = vector(npoints)
let point_time[0] = 200n
.include dwell.inc
.include schedule.inc

* 10 ps steps with the trapezoidal correction of window.inc read within
* 0.1 % of 1 ps steps from 3.1 to 5.5 GHz, which holds the CI within its
* CPU budget; 8 ps read within 0.07 % at a quarter more CPU
set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc

.include range.inc
if ncounted = npoints
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
else
  echo "only $&ncounted of $&npoints points counted, so no edge is printed"
end
.endc

.end
