* rostank tune bench: the 12 codes at both ends of the tuning range
* ----------------------------------------------------------------------
* tune.sp  tuning range and code overlap
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

* codes 11 down to 0 at vtune 0.2 V, then 0 up to 11 at 1.2 V, so that
* vtune steps once; its varactor bias settles with a 14 ns time constant
let ncodes   = 12
let npoints  = 2*ncodes
let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
let point_code  = vector(npoints)
let point_vtune = vector(npoints)
let point_time  = vector(npoints)
let kpoint = 0
while kpoint < npoints
  let point_code[kpoint] = ncodes - 1 - kpoint
  let point_vtune[kpoint] = 0.2
  let point_time[kpoint] = 50n
  if kpoint >= ncodes
    let point_code[kpoint] = kpoint - ncodes
    let point_vtune[kpoint] = 1.2
  end
  let kpoint = kpoint + 1
end
let point_time[0] = 300n
let point_time[ncodes] = 120n
.include schedule.inc

tran 4p $&tstop 0 4p
.include points.inc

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
