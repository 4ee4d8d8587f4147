* ----------------------------------------------------------------------
* model.sp  fit and comparison points of the model bench
* ----------------------------------------------------------------------
* Included by the deck that scripts/model_bench.py writes for each corner
* after the kit header and the cells, with supply_step set. The fit codes
* 0, 1, 2, 4 and 8 run at 0.2, 0.45, 0.7, 0.95 and 1.2 V and the others at
* 0.45 and 0.95 V. The codes climb, so that only six steps turn units
* off, and vtune snakes so that it holds or moves by 0.25 V where it can.
* The last point returns to code 4 at 0.7 V, the middle of the codes and
* of the tuning range, as vdd steps by supply_step.

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.csparam supply_step = {supply_step}
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1

* Design runs at ss_cold, the slowest corner, read a point within 0.03 % of
* its settled frequency once its window starts 30 ns after a code step that
* turns one unit on, 38 ns after one that turns one off and one on, 50 ns
* after a 0.25 V tuning step, 70 ns after a 0.5 V one and 75 ns after a code
* step that turns three or seven units off.
let dwell       = 40n
let unit_dwell  = 8n
let vtune_dwell = 80n

compose point_code values 0 0 0 0 0 1 1 1 1 1 2 2 2 2 2 3 3 4 4 4 4 4 5 5 6 6 7 7 9 9 10 10 11 11 8 8 8 8 8 4
compose point_vtune values 0.2 0.45 0.7 0.95 1.2 1.2 0.95 0.7 0.45 0.2 0.2 0.45 0.7 0.95 1.2 0.95 0.45 0.2 0.45 0.7 0.95 1.2 0.95 0.45 0.45 0.95 0.95 0.45 0.45 0.95 0.95 0.45 0.45 0.95 1.2 0.95 0.7 0.45 0.2 0.7
let npoints = length(point_code)
let point_time = vector(npoints)
let point_time[0] = 200n
.include dwell.inc

* the supply point is read 300 ns after the step, once the core's bias
* has settled, and compared with the same setting read earlier at the
* nominal supply
let supply_settle = 300n
let point_time[npoints - 1] = supply_settle + twindow
.include schedule.inc

let supply_level = @vsupply[dc]
let t_supply = point_end[npoints - 2]
let supply_pwl = vector(6)
let supply_pwl[0] = 0
let supply_pwl[1] = supply_level
let supply_pwl[2] = t_supply
let supply_pwl[3] = supply_level
let supply_pwl[4] = t_supply + 1n
let supply_pwl[5] = supply_level + supply_step
alter @vsupply[pwl] = supply_pwl
echo "supply step $&supply_step V at $&t_supply s, run $&tstop s"

set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc
echo "counted $&ncounted of $&npoints"

* A point line holds six digits and a measured time seven, which is 14 ppm
* of a window, too coarse for the supply's few ppm. Both windows are read
* again as intervals, which keep their seven digits.
let supply_point = npoints - 1
let nominal_point = 0
while (point_code[nominal_point] <> point_code[supply_point]) | (abs(point_vtune[nominal_point] - point_vtune[supply_point]) > 1e-3)
  let nominal_point = nominal_point + 1
end
let rise_last = 2 + ncycles
let span_nominal = -1
let span_supply = -1
let t_nominal = point_end[nominal_point] - twindow
let t_stepped = point_end[supply_point] - twindow
meas tran span_nominal trig vtank val=0 rise=2 td=$&t_nominal targ vtank val=0 rise=$&rise_last td=$&t_nominal
meas tran span_supply trig vtank val=0 rise=2 td=$&t_stepped targ vtank val=0 rise=$&rise_last td=$&t_stepped
if (span_nominal > 0) & (span_supply > 0) & (ncounted = npoints)
  let f_nominal = ncycles/span_nominal
  let f_nominal = tan(pi*f_nominal*$trapezoid_step)/(pi*$trapezoid_step)
  let f_stepped = ncycles/span_supply
  let f_stepped = tan(pi*f_stepped*$trapezoid_step)/(pi*$trapezoid_step)
  let supply_ppm = 1e6*(f_stepped/f_nominal - 1)
  echo "supply shift $&supply_ppm ppm against point $&nominal_point"
else
  echo "the supply windows were not read"
end
.endc
