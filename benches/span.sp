* rostank span bench: code 0 at the top of the tuning range
* ----------------------------------------------------------------------
* span.sp  highest frequency of the drawn core
* ----------------------------------------------------------------------

* the drawn cell's neighbours, each extracted from its layout
.include ../build/layout/rostank_bias.pex.spice
.include ../build/layout/rostank_ldo.pex.spice
.include ../build/layout/rostank_cml_div2.pex.spice
.include tank_tb.inc
.param tran_step = 8p
.csparam tran_step = {tran_step}
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

* code 0 at 1.2 V from power-down release, then held for a second window
let npoints  = 2
let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
compose point_code  values 0 0
compose point_vtune values 1.2 1.2
compose point_time  values 200n 20n
.include schedule.inc

* 8 ps steps with the trapezoidal correction of window.inc read within
* 0.07 % of 1 ps steps from 3.1 to 5.5 GHz
set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc

.include range.inc
if ncounted = npoints
  echo "f_high_mhz = $&f_high"
else
  echo "only $&ncounted of $&npoints points counted, so no edge is printed"
end
.endc

.end
