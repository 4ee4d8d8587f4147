* rostank divide bench: /2 and /4 outputs at both ends of the tuning range
* ----------------------------------------------------------------------
* divide.sp  prescaler ratios at the tuning extremes
* ----------------------------------------------------------------------

.include rostank_tb.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg) v(out2p) v(out2n) v(out4)

* code 11 at both ends, then code 0 at both ends; a vtune step waits
* for the varactor bias, which settles with a 14 ns time constant, and
* the step to code 0 waits 80 ns for the 11 units that it turns off
let npoints  = 4
let tedge    = 100p
let twindow  = 20n
let ncycles  = 48
let fdrift_limit_pct = 0.1
compose point_code  values 11 11 0 0
compose point_vtune values 0.2 1.2 1.2 0.2
compose point_time  values 250n 110n 80n 110n
.include schedule.inc

* none of the ratios needs a fine step, and the trapezoidal correction of
* window.inc keeps the frequencies within 0.1 % of 1 ps steps
set trapezoid_step = "$&tran_step"
tran $&tran_step $&tstop 0 $&tran_step
.include points.inc

* divided outputs over the same windows as the tank
let vhalf = v(out2p) - v(out2n)
let vquarter = v(out4) - supply_level/2
let error_half = 0
let error_quarter = 0
let ndivided_points = 0
let kpoint = 0
while kpoint < npoints
  let te = point_end[kpoint]
  let ts = te - twindow
  let fk = f_mhz[kpoint]

  let vdivided = vhalf
  let ratio = 2
.include ratio.inc
  let e_half = ratio_error_pct
  let f_half = f_divided/1e6

  let vdivided = vquarter
  let ratio = 4
.include ratio.inc
  let e_quarter = ratio_error_pct
  let f_quarter = f_divided/1e6

  if (fk > 0) & (e_half >= 0) & (e_quarter >= 0)
    echo "point $&kpoint: VCO $&fk MHz, /2 $&f_half MHz, /4 $&f_quarter MHz"
    if e_half > error_half
      let error_half = e_half
    end
    if e_quarter > error_quarter
      let error_quarter = e_quarter
    end
    let ndivided_points = ndivided_points + 1
  else
    echo "point $&kpoint: divided outputs not measured"
  end
  let kpoint = kpoint + 1
end

.include range.inc
if (ncounted = npoints) & (ndivided_points = npoints)
  echo "div2_error_pct = $&error_half"
  echo "div4_error_pct = $&error_quarter"
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
else
  echo "only $&ndivided_points of $&npoints points divided, so no ratio is printed"
end
.endc

.end
