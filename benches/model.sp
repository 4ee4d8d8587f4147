* ----------------------------------------------------------------------
* model.sp  fit and comparison points of the model bench
* ----------------------------------------------------------------------
* Included by the deck that scripts/model_bench.py writes for each corner
* after the kit header and the cells. The fit codes 0, 1, 2, 4 and 8 run
* at 0.2, 0.45, 0.7, 0.95 and 1.2 V and the others at 0.45 and 0.95 V.
* The codes climb, so that only six steps turn units off, and vtune snakes
* so that it holds or moves by 0.25 V where it can.

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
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

compose point_code values 0 0 0 0 0 1 1 1 1 1 2 2 2 2 2 3 3 4 4 4 4 4 5 5 6 6 7 7 9 9 10 10 11 11 11 8 8 8 8 8
compose point_vtune values 0.2 0.45 0.7 0.95 1.2 1.2 0.95 0.7 0.45 0.2 0.2 0.45 0.7 0.95 1.2 0.95 0.45 0.2 0.45 0.7 0.95 1.2 0.95 0.45 0.45 0.95 0.95 0.45 0.45 0.95 0.95 0.45 0.45 0.2 0.95 1.2 0.95 0.7 0.45 0.2
let npoints = length(point_code)
let point_time = vector(npoints)
let point_time[0] = 200n
.include dwell.inc
.include schedule.inc

set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc
echo "counted $&ncounted of $&npoints"
.endc
