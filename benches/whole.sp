* rostank whole bench: start-up, division and rejection from power-down release
* ----------------------------------------------------------------------
* whole.sp  start-up, /4 output and rejection at 1, 10 and 30 MHz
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

* two periods of 1 MHz ripple on the source, after the swing is flat, then
* 10 and 30 MHz together, each 10 mV
let t_release    = 2.1n
let t_ripple     = 400n
let ripple_amp   = 20m
let ripple_freq  = 1meg
let nripple      = 800
let ripple_time  = 2/ripple_freq
let t_fast       = t_ripple + ripple_time + 20n
let fast_amp     = 10m
let fast_settle  = 100n
let fast_window  = 100n
let nfast        = 240
let t_fast_end   = t_fast + fast_settle + 2*fast_window
let supply_pwl   = vector(2*(nripple + nfast + 5))
let supply_pwl[0] = 0
let supply_pwl[1] = supply_level
let k = 0
while k <= nripple
  let moment = t_ripple + k*ripple_time/nripple
  let supply_pwl[2*k + 2] = moment
  let supply_pwl[2*k + 3] = supply_level + ripple_amp*sin(2*pi*ripple_freq*(moment - t_ripple))
  let k = k + 1
end
let supply_pwl[2*nripple + 4] = t_ripple + ripple_time + 10n
let supply_pwl[2*nripple + 5] = supply_level
let k = 0
while k <= nfast
  let offset = k*(t_fast_end - t_fast)/nfast
  let index = 2*(nripple + k) + 6
  let supply_pwl[index] = t_fast + offset
  let supply_pwl[index + 1] = supply_level + fast_amp*(sin(2*pi*10e6*offset) + sin(2*pi*30e6*offset))
  let k = k + 1
end
alter @vsupply[pwl] = supply_pwl

* none of these figures is a frequency, and 20 ps still gives 16 points a
* cycle at 3.1 GHz; against 10 ps, design runs read rejection within
* 0.005 dB, the same start-up and a /4 error of 5e-4 % (under 1e-4 % at
* 10 ps), in a little over half the run time
let tstop = t_fast_end
tran 20p $&tstop 0 20p
let vtank = v(xdut.tankp) - v(xdut.tankn)

* swing settled from a flat window before the ripple
let tflat_start = 300n
let tflat_mid   = 350n
let tflat_end   = t_ripple
let tslice      = 2n
.include startup.inc
echo "final swing $&final_swing V, flat halves differ by $&flatness_pct %"

* start-up envelope for the datasheet, every 4 ns up to 300 ns
let envelope_step = 4n
let envelope_end  = 300n
.include envelope.inc

* /4 output against the tank over 400 tank cycles
let vdivided = v(out4) - supply_level/2
let ratio   = 4
let ts      = 250n
let te      = t_ripple
let ncycles = 400
.include ratio.inc
let f_tank_mhz = f_tank/1e6
let f_divided_mhz = f_divided/1e6
echo "tank $&f_tank_mhz MHz, /4 output $&f_divided_mhz MHz"

* Rejection over the second 1 MHz period. vreg's response to the ripple's
* onset is still dying away in the first, which reads up to 0.9 dB high.
let vpin = v(vdd)
let vregulated = v(xdut.vreg)
let ripple_cycles = 1
.include ripple.inc
let onset_db = -1000
if vreg_ripple > 0
  let onset_db = db(supply_ripple/vreg_ripple)
end
let t_ripple = t_ripple + 1/ripple_freq
.include ripple.inc
let supply_ripple_1 = supply_ripple
let vreg_ripple_1 = vreg_ripple
let supply_ripple_mv = 1000*supply_ripple
let vreg_ripple_mv = 1000*vreg_ripple
echo "1 MHz ripple, second period: $&supply_ripple_mv mV at vdd, $&vreg_ripple_mv mV on vreg"
echo "1 MHz rejection over the first period, not judged: $&onset_db dB"

* 10 and 30 MHz, each in two windows after the settle; a window holds one
* period of 10 MHz and three of 30 MHz
let fast_db = vector(4)
let window = 0
while window < 2
  let t_ripple = t_fast + fast_settle + window*fast_window
  let ripple_freq = 10meg
  let ripple_cycles = 1
  .include ripple.inc
  let fast_db[2*window] = -1000
  if vreg_ripple > 0
    let fast_db[2*window] = db(supply_ripple/vreg_ripple)
  end
  let ripple_freq = 30meg
  let ripple_cycles = 3
  .include ripple.inc
  let fast_db[2*window + 1] = -1000
  if vreg_ripple > 0
    let fast_db[2*window + 1] = db(supply_ripple/vreg_ripple)
  end
  let window = window + 1
end
let psrr_10_first = fast_db[0]
let psrr_30_first = fast_db[1]
let psrr_10_second = fast_db[2]
let psrr_30_second = fast_db[3]
echo "10 MHz rejection $&psrr_10_first then $&psrr_10_second dB, 30 MHz $&psrr_30_first then $&psrr_30_second dB"

* figures, each only when its measurement held
if (flatness_pct < 2) & (t80 > 0)
  let t80_ns = t80*1e9
  echo "final_swing_v = $&final_swing"
  echo "t80_ns = $&t80_ns"
else
  echo "swing not flat or never reached 80 %, so no start-up time is printed"
end
if ratio_error_pct >= 0
  echo "div4_error_pct = $&ratio_error_pct"
else
  echo "the /4 output did not toggle through the count, so no error is printed"
end
* rejection counts only with the core oscillating and settled
let running = (flatness_pct lt 2) & (t80 gt 0)
if (vreg_ripple_1 > 0) & running
  let psrr = db(supply_ripple_1/vreg_ripple_1)
  echo "psrr_db = $&psrr"
else
  echo "the core was not oscillating and settled, so no rejection is printed"
end

* the two windows must agree within 1 dB, or vreg was still settling
if running & (abs(psrr_10_first - psrr_10_second) < 1) & (psrr_10_first > -100)
  let psrr_10mhz = (psrr_10_first + psrr_10_second)/2
  echo "psrr_10mhz_db = $&psrr_10mhz"
else
  echo "no settled 10 MHz rejection, so none is printed"
end
if running & (abs(psrr_30_first - psrr_30_second) < 1) & (psrr_30_first > -100)
  let psrr_30mhz = (psrr_30_first + psrr_30_second)/2
  echo "psrr_30mhz_db = $&psrr_30mhz"
else
  echo "no settled 30 MHz rejection, so none is printed"
end
.endc

.end
