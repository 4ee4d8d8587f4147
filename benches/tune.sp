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
if ncounted = npoints
  let f_low = 1e12
  let f_high = 0
  let overlap = 1e12
  let code = 0
  while code < ncodes
    let first = ncodes - 1 - code
    let second = ncodes + code
    let f_one = f_mhz[first]
    let f_two = f_mhz[second]
    let code_min = f_one
    let code_max = f_two
    if f_two < f_one
      let code_min = f_two
      let code_max = f_one
    end
    if code_min < f_low
      let f_low = code_min
    end
    if code_max > f_high
      let f_high = code_max
    end
    if code > 0
      let gap = code_max - previous_min
      if gap < overlap
        let overlap = gap
      end
    end
    let previous_min = code_min
    let code = code + 1
  end
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
  echo "overlap_mhz = $&overlap"
else
  echo "only $&ncounted of $&npoints points counted, so no range is printed"
end
.endc

.end
