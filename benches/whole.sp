* rostank whole bench: start-up, division and rejection from power-down release
* ----------------------------------------------------------------------
* whole.sp  start-up, /4 output and rejection
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg) v(vdd) v(out4)

* code 11 at its lowest-frequency tuning end, from power-down
let npoints      = 2
let tedge        = 100p
compose point_code  values 11 11
compose point_vtune values 0.2 0.2
compose point_time  values 10n 10n
.include schedule.inc

* one period of 1 MHz ripple on the source, after the swing is flat
let t_release    = 2.1n
let t_ripple     = 600n
let ripple_amp   = 20m
let ripple_freq  = 1meg
let nripple      = 400
let supply_pwl   = vector(2*(nripple + 3))
let supply_pwl[0] = 0
let supply_pwl[1] = supply_level
let k = 0
while k <= nripple
  let moment = t_ripple + k/(nripple*ripple_freq)
  let supply_pwl[2*k + 2] = moment
  let supply_pwl[2*k + 3] = supply_level + ripple_amp*sin(2*pi*k/nripple)
  let k = k + 1
end
let supply_pwl[2*nripple + 4] = t_ripple + 1/ripple_freq + 10n
let supply_pwl[2*nripple + 5] = supply_level
alter @vsupply[pwl] = supply_pwl

let tstop = t_ripple + 1/ripple_freq
tran 4p $&tstop 0 4p
let vtank = v(xdut.tankp) - v(xdut.tankn)

* final swing from a flat window before the ripple
let tflat_start = 500n
let tflat_mid = 550n
let tflat_end = t_ripple
let flat_first = -1
let flat_second = -1
meas tran flat_first pp vtank from=$&tflat_start to=$&tflat_mid
meas tran flat_second pp vtank from=$&tflat_mid to=$&tflat_end
let final_swing = flat_second/2
let flatness_pct = 100*abs(flat_second - flat_first)/flat_second
echo "final swing $&final_swing V, windows differ by $&flatness_pct %"

* first 2 ns window at 80 % of the final swing
let tslice = 2n
let t80 = -1
let ts = t_release
while (ts < tflat_start) & (t80 < 0)
  let te = ts + tslice
  let slice_pp = -1
  meas tran slice_pp pp vtank from=$&ts to=$&te
  if slice_pp >= 1.6*final_swing
    let t80 = te - t_release
  end
  let ts = te
end

* /4 output against the tank over the same span
let tcount = 450n
let ntank = 400
let nquarter = ntank/4
let rise_tank = ntank + 1
let rise_quarter = nquarter + 1
let vquarter = v(out4) - supply_level/2
let ttank_first = -1
let ttank_last = -1
let tquarter_first = -1
let tquarter_last = -1
meas tran ttank_first when vtank=0 rise=1 td=$&tcount
meas tran ttank_last when vtank=0 rise=$&rise_tank td=$&tcount
meas tran tquarter_first when vquarter=0 rise=1 td=$&tcount
meas tran tquarter_last when vquarter=0 rise=$&rise_quarter td=$&tcount
let f_tank = ntank/(ttank_last - ttank_first)
let f_quarter = nquarter/(tquarter_last - tquarter_first)
let div4_error = 100*abs(4*f_quarter - f_tank)/f_tank
let f_tank_mhz = f_tank/1e6
let f_quarter_mhz = f_quarter/1e6
echo "tank $&f_tank_mhz MHz, /4 output $&f_quarter_mhz MHz"

* 1 MHz content of the pin supply and of vreg over the ripple period
let t_ripple_end = t_ripple + 1/ripple_freq
let phase_now = 2*pi*ripple_freq*(time - t_ripple)
let supply_sin = v(vdd)*sin(phase_now)
let supply_cos = v(vdd)*cos(phase_now)
let vreg_sin = v(xdut.vreg)*sin(phase_now)
let vreg_cos = v(xdut.vreg)*cos(phase_now)
let a_supply_sin = 0
let a_supply_cos = 0
let a_vreg_sin = 0
let a_vreg_cos = 0
meas tran a_supply_sin integ supply_sin from=$&t_ripple to=$&t_ripple_end
meas tran a_supply_cos integ supply_cos from=$&t_ripple to=$&t_ripple_end
meas tran a_vreg_sin integ vreg_sin from=$&t_ripple to=$&t_ripple_end
meas tran a_vreg_cos integ vreg_cos from=$&t_ripple to=$&t_ripple_end
let supply_ripple = 2*ripple_freq*sqrt(a_supply_sin^2 + a_supply_cos^2)
let vreg_ripple = 2*ripple_freq*sqrt(a_vreg_sin^2 + a_vreg_cos^2)
let supply_ripple_mv = 1000*supply_ripple
let vreg_ripple_mv = 1000*vreg_ripple
echo "1 MHz ripple: $&supply_ripple_mv mV at vdd, $&vreg_ripple_mv mV on vreg"

* figures, each only when its measurement held
if (flatness_pct < 2) & (t80 > 0)
  let t80_ns = t80*1e9
  echo "final_swing_v = $&final_swing"
  echo "t80_ns = $&t80_ns"
else
  echo "swing not flat or never reached 80 %, so no start-up time is printed"
end
if (ttank_first > tcount) & (ttank_last < t_ripple) & (tquarter_first > tcount) & (tquarter_last < t_ripple)
  echo "div4_error_pct = $&div4_error"
else
  echo "the /4 output did not toggle through the count, so no error is printed"
end
if vreg_ripple > 0
  let psrr = db(supply_ripple/vreg_ripple)
  echo "psrr_db = $&psrr"
end
.endc

.end
