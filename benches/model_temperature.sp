* ----------------------------------------------------------------------
* model_temperature.sp  temperature point of the model bench
* ----------------------------------------------------------------------
* Included like model.sp, with model_temperature set. Code 4 at 0.7 V, the
* setting of the main run's supply point, is settled from power-down
* release and read once more after the settle.

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.csparam model_temperature = {model_temperature}
.options klu

.control
set num_threads=1
option temp=$&model_temperature
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
compose point_code  values 4 4
compose point_vtune values 0.7 0.7
compose point_time  values 200n 20n
let npoints = 2
.include schedule.inc
echo "temperature $&model_temperature C, run $&tstop s"

set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc
echo "counted $&ncounted of $&npoints"
.endc
