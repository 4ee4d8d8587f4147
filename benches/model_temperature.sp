* ----------------------------------------------------------------------
* model_temperature.sp  model points at the far temperature
* ----------------------------------------------------------------------
* Included like model.sp, with model_temperature and point_set set. Set 0
* holds the model bench's temperature fit points and set 1 the points
* that the model_temperature bench compares, so that no point is in both.

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.csparam model_temperature = {model_temperature}
.csparam point_set = {point_set}
.options klu

.control
set num_threads=1
option temp=$&model_temperature
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
let dwell       = 40n
let unit_dwell  = 8n
let vtune_dwell = 80n

* The comparison set settles on code 1 at 0.7 V, a middle setting, and
* holds code 11 at 0.2 V, which swings 0.4 times code 0 at 1.2 V at 85 C,
* among its points.
if point_set = 0
  compose point_code  values 0   0   0   8   8   11
  compose point_vtune values 1.2 0.7 0.2 0.2 0.7 0.7
else
  compose point_code  values 1   3    6    11  10
  compose point_vtune values 0.7 0.45 0.95 0.2 0.45
end
let npoints = length(point_code)
let point_time = vector(npoints)
let point_time[0] = 200n
.include dwell.inc

* Code 8 turning on at 0.2 V still moved vreg by 2.4 mV 30 ns after the
* step at ss_cold and 85 C, so that point lasts 100 ns.
if point_set = 0
  let point_time[3] = 100n
end
.include schedule.inc
echo "temperature $&model_temperature C, point set $&point_set, run $&tstop s"

set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc
echo "counted $&ncounted of $&npoints"
.endc
