* rostank channels bench: every code on a fine tuning sweep
* ----------------------------------------------------------------------
* channels.sp  channels reached by the 12 codes
* ----------------------------------------------------------------------

.include rostank_tb.inc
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
  let point_time[kpoint] = 50n
  let kpoint = kpoint + 1
end
let point_time[0] = 300n
.include schedule.inc

tran 4p $&tstop 0 4p
.include points.inc

* channel frequencies at the VCO: 4 x 868.3, 4 x (906 + 2(k-1)), 2 x (2405 + 5(k-11))
let nchannels = 27
let channel_mhz = vector(nchannels)
let channel_mhz[0] = 4*868.3
let k = 1
while k < 11
  let channel_mhz[k] = 4*(906 + 2*(k - 1))
  let k = k + 1
end
while k < nchannels
  let channel_mhz[k] = 2*(2405 + 5*(k - 11))
  let k = k + 1
end

* per-code range over the sweep
let code_min = vector(ncodes)
let code_max = vector(ncodes)
let code = 0
while code < ncodes
  let code_min[code] = 1e12
  let code_max[code] = 0
  let code = code + 1
end
let kpoint = 0
while kpoint < npoints
  let code = point_code[kpoint]
  let fk = f_mhz[kpoint]
  if fk < code_min[code]
    let code_min[code] = fk
  end
  if fk > code_max[code]
    let code_max[code] = fk
  end
  let kpoint = kpoint + 1
end

if ncounted = npoints
  let unreached = 0
  let k = 0
  while k < nchannels
    let fc = channel_mhz[k]
    let best = -1
    let code = 0
    while code < ncodes
      if (fc >= code_min[code]) & (fc <= code_max[code]) & (best < 0)
        let best = code
      end
      let code = code + 1
    end
    if best < 0
      let unreached = unreached + 1
      echo "channel $&k at $&fc MHz: unreached"
    else
      echo "channel $&k at $&fc MHz: code $&best"
    end
    let k = k + 1
  end
  echo "unreached = $&unreached"
else
  echo "only $&ncounted of $&npoints points counted, so no channel is judged"
end
.endc

.end
