* rostank divide bench: /2 and /4 outputs at both ends of the tuning range
* ----------------------------------------------------------------------
* divide.sp  prescaler ratios at the tuning extremes
* ----------------------------------------------------------------------

.include rostank_tb.inc
.options klu

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vreg) v(out2p) v(out2n) v(out4)

* code 11 at both ends, then code 0 at both ends; a vtune step waits
* for the varactor bias, which settles with a 14 ns time constant
let npoints  = 4
let tedge    = 100p
let twindow  = 20n
let ncycles  = 48
let fdrift_limit_pct = 0.1
compose point_code  values 11 11 0 0
compose point_vtune values 0.2 1.2 1.2 0.2
compose point_time  values 300n 120n 60n 120n
.include schedule.inc

tran 4p $&tstop 0 4p
.include points.inc

* divided outputs over the same windows as the tank
let vhalf = v(out2p) - v(out2n)
let vquarter = v(out4) - supply_level/2
let cycles_half = ncycles/2
let cycles_quarter = ncycles/4
let error_half = 0
let error_quarter = 0
let ndivided = 0
let kpoint = 0
while kpoint < npoints
  let ts = point_end[kpoint] - twindow
  let te = ts + twindow
  let rise_half = cycles_half + 1
  let rise_quarter = cycles_quarter + 1
  let thalf_first = -1
  let thalf_last = -1
  let tquarter_first = -1
  let tquarter_last = -1
  meas tran thalf_first when vhalf=0 rise=1 td=$&ts
  meas tran thalf_last when vhalf=0 rise=$&rise_half td=$&ts
  meas tran tquarter_first when vquarter=0 rise=1 td=$&ts
  meas tran tquarter_last when vquarter=0 rise=$&rise_quarter td=$&ts
  let fk = f_mhz[kpoint]
  if (fk > 0) & (thalf_first > ts) & (thalf_last < te) & (tquarter_first > ts) & (tquarter_last < te)
    let f_half = cycles_half/(thalf_last - thalf_first)/1e6
    let f_quarter = cycles_quarter/(tquarter_last - tquarter_first)/1e6
    let e_half = 100*abs(2*f_half - fk)/fk
    let e_quarter = 100*abs(4*f_quarter - fk)/fk
    echo "point $&kpoint: VCO $&fk MHz, /2 $&f_half MHz, /4 $&f_quarter MHz"
    if e_half > error_half
      let error_half = e_half
    end
    if e_quarter > error_quarter
      let error_quarter = e_quarter
    end
    let ndivided = ndivided + 1
  else
    echo "point $&kpoint: divided outputs not measured"
  end
  let kpoint = kpoint + 1
end

if (ncounted = npoints) & (ndivided = npoints)
  let f_low = f_mhz[0]
  if f_mhz[1] < f_low
    let f_low = f_mhz[1]
  end
  let f_high = f_mhz[2]
  if f_mhz[3] > f_high
    let f_high = f_mhz[3]
  end
  echo "div2_error_pct = $&error_half"
  echo "div4_error_pct = $&error_quarter"
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
else
  echo "only $&ndivided of $&npoints points divided, so no ratio is printed"
end
.endc

.end
