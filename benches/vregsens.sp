* rostank vreg sensitivity bench: frequency against the regulated supply
* ----------------------------------------------------------------------
* vregsens.sp  frequency per volt of vreg at code 4 and 0.7 V
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

* code 4 at 0.7 V from power-down release
let npoints      = 2
let tedge        = 100p
compose point_code  values 4 4
compose point_vtune values 0.7 0.7
compose point_time  values 10n 10n
.include schedule.inc

* the reference steps by 10 mV through its 1 kOhm, so vreg steps by the
* divider's ratio of it
let window     = 100n
let t_before   = 400n
let t_step     = t_before + window + 5n
let t_early    = t_step + 100n
let t_late     = t_early + window + 5n
let tstop      = t_late + window + 5n
let step_ref   = 10m
let ref_pwl = vector(6)
let ref_pwl[0] = 0
let ref_pwl[1] = 0.8
let ref_pwl[2] = t_step
let ref_pwl[3] = 0.8
let ref_pwl[4] = t_step + 1n
let ref_pwl[5] = 0.8 + step_ref
alter vreference pwl = ref_pwl

let h = 10p
tran 10p $&tstop 0 10p
let vtank = v(xdut.tankp) - v(xdut.tankn)

* frequency of each window from 400 rising crossings, taken back through
* the trapezoidal rule's shift, and vreg averaged over the same window
let starts = vector(3)
let starts[0] = t_before
let starts[1] = t_early
let starts[2] = t_late
let frequency = vector(3)
let level = vector(3)
let ncycles = 400
let counted = 1
let k = 0
while k < 3
  let t_from = starts[k]
  let t_to = t_from + window
  let t_first = -1
  let t_last = -1
  let level_now = 0
  meas tran t_first when vtank=0 rise=1 td=$&t_from
  let later = ncycles + 1
  meas tran t_last when vtank=0 rise=$&later td=$&t_from
  meas tran level_now avg v(xdut.vreg) from=$&t_from to=$&t_to
  if (t_first > 0) & (t_last > t_first) & (t_last <= t_to)
    let counted_f = ncycles/(t_last - t_first)
    let frequency[k] = tan(pi*counted_f*h)/(pi*h)
  else
    let counted = 0
  end
  let level[k] = level_now
  let k = k + 1
end

let step_vreg_mv = 1000*(level[2] - level[0])
let f_mhz = frequency[0]/1e6
echo "code 4 at 0.7 V: $&f_mhz MHz, vreg step $&step_vreg_mv mV"
if (counted > 0) & (abs(step_vreg_mv) > 5)
  let early = (frequency[1] - frequency[0])/(level[1] - level[0])/1e6
  let late = (frequency[2] - frequency[0])/(level[2] - level[0])/1e6
  echo "early window $&early MHz/V, late window $&late MHz/V"
  * the two windows after the step agree once vreg and the bias have settled
  if abs(late - early) < 0.05*abs(late) + 2
    echo "vreg_sensitivity_mhz_per_v = $&late"
  else
    echo "the windows after the step disagree, so no sensitivity is printed"
  end
else
  echo "a window did not count its cycles or vreg did not step, so no sensitivity is printed"
end
.endc

.end
