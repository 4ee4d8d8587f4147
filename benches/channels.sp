* rostank channels bench: every code on a fine tuning sweep
* ----------------------------------------------------------------------
* channels.sp  channels reached by the 12 codes
* ----------------------------------------------------------------------

.include tank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

* five tuning levels per code, snaking from code 11 down to code 0 so that
* vtune moves by 0.25 V at a time or holds while the code changes
let ncodes   = 12
let nlevels  = 5
let npoints  = ncodes*nlevels
let tedge    = 100p
let twindow  = 10n
let ncycles  = 24
let fdrift_limit_pct = 0.1
let point_code  = vector(npoints)
let point_vtune = vector(npoints)
let point_time  = vector(npoints)
let kpoint = 0
while kpoint < npoints
  let step = floor(kpoint/nlevels)
  let level = kpoint - nlevels*step
  let point_code[kpoint] = ncodes - 1 - step
  if step - 2*floor(step/2) = 1
    let level = nlevels - 1 - level
  end
  let point_vtune[kpoint] = 0.2 + level*0.25
  let point_time[kpoint] = 40n
  let kpoint = kpoint + 1
end
let point_time[0] = 200n
.include schedule.inc

* 10 ps steps with the trapezoidal correction of window.inc read within
* 0.1 % of 1 ps steps from 3.1 to 5.5 GHz, against overlaps of 70 MHz
set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc

.include range.inc
.include reach.inc
if ncounted = npoints
  let k = 0
  while k < nchannels
    let fc = channel_mhz[k]
    let best = channel_code[k]
    echo "channel $&k at $&fc MHz: code $&best"
    let k = k + 1
  end
  echo "unreached = $&unreached"
else
  echo "only $&ncounted of $&npoints points counted, so no channel is judged"
end
.endc

.end
