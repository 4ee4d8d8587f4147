* rostank tune bench: the 12 codes at both ends of the tuning range
* ----------------------------------------------------------------------
* tune.sp  tuning range and code overlap
* ----------------------------------------------------------------------

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)
save v(xvco.xbank.sp0_0) v(xvco.xbank.sn0_0) v(xvco.xbank.gate0)
save v(xvco.xbank.sp3_0) v(xvco.xbank.sn3_0) v(xvco.xbank.gate3)

* code 11 at 0.2 V from the settle, codes 0 up to 10 at 0.2 V, then 11
* down to 0 at 1.2 V. A unit turned off reads the frequency low for about
* 100 ns. That would widen the overlap in the 0.2 V leg and narrows it in
* the 1.2 V leg, so the 0.2 V leg climbs the codes, after one long point
* at code 0 where 11 units turn off at once.
let ncodes   = 12
let npoints  = 2*ncodes
let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
let dwell       = 30n
let unit_dwell  = 2n
let vtune_dwell = 60n
let point_code  = vector(npoints)
let point_vtune = vector(npoints)
let point_time  = vector(npoints)
let kpoint = 1
while kpoint < npoints
  let point_code[kpoint] = kpoint - 1
  let point_vtune[kpoint] = 0.2
  if kpoint >= ncodes
    let point_code[kpoint] = 2*ncodes - 1 - kpoint
    let point_vtune[kpoint] = 1.2
  end
  let kpoint = kpoint + 1
end
let point_code[0] = ncodes - 1
let point_vtune[0] = 0.2
let point_time[0] = 200n
.include dwell.inc
let point_time[1] = 170n
.include schedule.inc

* 10 ps steps with the trapezoidal correction of window.inc read within
* 0.1 % of 1 ps steps from 3.1 to 5.5 GHz, which holds the CI within its
* CPU budget; 8 ps read within 0.07 % at a quarter more CPU
set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc

* bank switch voltages of one unit of bits 0 and 3, judged in the
* settled windows; the code steps are printed apart. An off unit's nodes
* charge to their bias in about 30 ns, so its window counts once it has
* been off for 150 ns.
let tsettled = point_end[0] - twindow
let bias_settle = 150n
let sp0 = v(xvco.xbank.sp0_0)
let sn0 = v(xvco.xbank.sn0_0)
let gate0 = v(xvco.xbank.gate0)
let sp3 = v(xvco.xbank.sp3_0)
let sn3 = v(xvco.xbank.sn3_0)
let gate3 = v(xvco.xbank.gate3)
.include switch.inc
if switch_valid
  echo "switch_off_trough_v = $&off_trough"
  echo "switch_off_peak_v = $&off_peak"
  echo "switch_junction_peak_v = $&junction_peak"
else
  echo "the settled switch voltages were not all measured, so none is printed"
end
echo "step_node_trough_v = $&step_node_trough"
echo "step_node_peak_v = $&step_node_peak"
echo "step_junction_peak_v = $&step_junction_peak"

* range and overlap, printed only when every point counted
.include range.inc
if ncounted = npoints
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
  echo "overlap_mhz = $&overlap"
else
  echo "only $&ncounted of $&npoints points counted, so no range is printed"
end
.endc

.end
