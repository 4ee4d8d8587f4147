* rostank tune bench: the 12 codes at both ends of the tuning range
* ----------------------------------------------------------------------
* tune.sp  tuning range and code overlap
* ----------------------------------------------------------------------

.include tank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)
save v(xdut.xvco.xbank.sp0_0) v(xdut.xvco.xbank.sn0_0) v(xdut.xvco.xbank.gate0)
save v(xdut.xvco.xbank.sp3_0) v(xdut.xvco.xbank.sn3_0) v(xdut.xvco.xbank.gate3)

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

tran 4p $&tstop 0 4p
.include points.inc

* peak voltages on the bank switches of bits 0 and 3 after the settle,
* with elementwise max(a, b) written as (a + b + abs(a - b))/2
let tsettled = point_end[0] - twindow
let sp0 = v(xdut.xvco.xbank.sp0_0)
let sn0 = v(xdut.xvco.xbank.sn0_0)
let sp3 = v(xdut.xvco.xbank.sp3_0)
let sn3 = v(xdut.xvco.xbank.sn3_0)
let gate0 = v(xdut.xvco.xbank.gate0)
let gate3 = v(xdut.xvco.xbank.gate3)
let high0 = (sp0 + sn0 + abs(sp0 - sn0))/2
let high3 = (sp3 + sn3 + abs(sp3 - sn3))/2
let node_high = (high0 + high3 + abs(high0 - high3))/2
let low0 = (sp0 + sn0 - abs(sp0 - sn0))/2
let low3 = (sp3 + sn3 - abs(sp3 - sn3))/2
let node_low = (low0 + low3 - abs(low0 - low3))/2
let across0 = abs(sp0 - sn0)
let across3 = abs(sp3 - sn3)
let across = (across0 + across3 + abs(across0 - across3))/2
let gate_node0 = abs(gate0 - low0)
let gate_node3 = abs(gate3 - low3)
let gate_node = (gate_node0 + gate_node3 + abs(gate_node0 - gate_node3))/2
let node_peak = -10
let node_trough = 10
let across_peak = -1
let gate_node_peak = -1
meas tran node_peak max node_high from=$&tsettled to=$&tstop
meas tran node_trough min node_low from=$&tsettled to=$&tstop
meas tran across_peak max across from=$&tsettled to=$&tstop
meas tran gate_node_peak max gate_node from=$&tsettled to=$&tstop
echo "switch_node_peak_v = $&node_peak"
echo "switch_node_trough_v = $&node_trough"
echo "switch_across_peak_v = $&across_peak"
echo "switch_gate_node_peak_v = $&gate_node_peak"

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
