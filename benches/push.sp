* rostank push bench: settled pushing and supply current near 4.8 GHz
* ----------------------------------------------------------------------
* push.sp  supply pushing and current at 4.8 GHz
* ----------------------------------------------------------------------

.param fine_step = 2p
.csparam fine_step = {fine_step}
.include rostank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg)

* search: codes 0 to 3 at vtune 0.2 V, then back at 1.2 V
let f_target = 4800
let ncodes   = 4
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
let kpoint = 0
while kpoint < npoints
  let point_code[kpoint] = kpoint
  let point_vtune[kpoint] = 0.2
  if kpoint >= ncodes
    let point_code[kpoint] = 2*ncodes - 1 - kpoint
    let point_vtune[kpoint] = 1.2
  end
  let kpoint = kpoint + 1
end
let point_time[0] = 200n
.include dwell.inc
.include schedule.inc

* the search needs the frequency to a few MHz only, so it steps at 10 ps
* with the trapezoidal correction of window.inc
set trapezoid_step = "10e-12"
tran 10p $&tstop 0 10p
.include points.inc
unset trapezoid_step

* the code that holds 4.8 GHz furthest from its ends, tuning by interpolation
let best_code = -1
let best_margin = 0
let best_vtune = 0
let code = 0
while code < ncodes
  let first = code
  let second = 2*ncodes - 1 - code
  let f_one = f_mhz[first]
  let f_two = f_mhz[second]
  let v_one = point_vtune[first]
  let v_two = point_vtune[second]
  if (f_one > 0) & (f_two > 0) & (f_one <> f_two)
    let margin = (f_target - f_one)*(f_two - f_target)/(f_two - f_one)^2
    if margin > best_margin
      let best_margin = margin
      let best_code = code
      let best_vtune = v_one + (v_two - v_one)*(f_target - f_one)/(f_two - f_one)
    end
  end
  let code = code + 1
end
echo "4.8 GHz search: code $&best_code, vtune $&best_vtune V"

* a new analysis hides the vectors of the last one, so the setting moves
* to the constants plot through string variables
set search_code = "$&best_code"
set search_swing = "$&swing_settled"
set search_vtune = "$&best_vtune"
setplot const
let best_code = $search_code
let best_vtune = $search_vtune
let swing_searched = $search_swing

if best_code >= 0
  * ------------------------------------------------------------------
  * pushing and current: the setting held from the operating point, vdd
  * stepped by 50 mV with a 1 ns edge, 500 cycles before the step and
  * twice after it
  * ------------------------------------------------------------------
  let npoints = 2
  let point_code = vector(2)
  let point_vtune = vector(2)
  let point_time = vector(2)
  let point_code[0] = best_code
  let point_code[1] = best_code
  let point_vtune[0] = best_vtune
  let point_vtune[1] = best_vtune
  let point_time[0] = 10n
  let point_time[1] = 10n
.include schedule.inc
  compose pd_low values 0 0 1 0
  alter @vpd[pwl] = pd_low

  * Windows of 110 ns hold 500 cycles down to 4.6 GHz. From the operating
  * point the frequency settles within 0.5 ppm (0.05 MHz/V) in 400 ns at
  * ss_cold. The supply step moves the core's bias for about 300 ns, so
  * the early window starts 300 ns after it and must agree with the late
  * one within agreement_mhz_per_v.
  let window = 110n
  let before_start = 400n
  let before_end = before_start + window
  let t_step = before_end + 5n
  let early_start = t_step + 300n
  let early_end = early_start + window
  let late_start = early_end + 5n
  let late_end = late_start + window
  let tstop = late_end + 5n
  let tsave = before_start - 5n
  let agreement_mhz_per_v = 0.5

  let supply_step = 50m
  let supply_pwl = vector(6)
  let supply_pwl[0] = 0
  let supply_pwl[1] = supply_level
  let supply_pwl[2] = t_step
  let supply_pwl[3] = supply_level
  let supply_pwl[4] = t_step + 1n
  let supply_pwl[5] = supply_level + supply_step
  alter @vsupply[pwl] = supply_pwl

  echo "fine step $&fine_step s"
  save v(xdut.tankp) v(xdut.tankn) v(vdd) vsupply#branch
  tran $&fine_step $&tstop $&tsave $&fine_step
  let vtank = v(xdut.tankp) - v(xdut.tankn)

  * the current and the waveform count only with the held setting
  * oscillating
  let held_pp = -1
  let supply_current = 0
  meas tran held_pp pp vtank from=$&before_start to=$&before_end
  meas tran supply_current avg vsupply#branch from=$&before_start to=$&before_end
  let held_swing = held_pp/2
  let idd_ma = -1000*supply_current
  echo "held swing $&held_swing V"

  if held_swing >= swing_searched/2
    echo "idd_ma = $&idd_ma"

    * full precision, because 62 ppm over 500 cycles is 6.5 ps
    set numdgt=15
    wrdata push_wave.txt vtank v(vdd)
    set numdgt=10
    echo "before_start $&before_start" > push_windows.txt
    echo "before_end $&before_end" >> push_windows.txt
    echo "early_start $&early_start" >> push_windows.txt
    echo "early_end $&early_end" >> push_windows.txt
    echo "late_start $&late_start" >> push_windows.txt
    echo "late_end $&late_end" >> push_windows.txt
    echo "cycles 500" >> push_windows.txt
    echo "agreement_mhz_per_v $&agreement_mhz_per_v" >> push_windows.txt
    echo "code $&best_code" >> push_windows.txt
    echo "vtune $&best_vtune" >> push_windows.txt
  else
    echo "the held setting swung $&held_swing V only, so nothing is printed"
  end
else
  echo "no code holds 4.8 GHz, so nothing is printed"
end
.endc

.end
