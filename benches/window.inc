* ----------------------------------------------------------------------
* window.inc  frequency, swing and drift of one point
* ----------------------------------------------------------------------
* Expects vtank, vregulated, ts (window start), twindow, ncycles (even)
* and swing_settled; leaves fpoint (-1 when not counted), swing, drift_mv,
* fdrift_pct and counted. Every measure is reset first because a failed
* one keeps the value of the previous pass. Where the variable
* trapezoid_step holds the bench's maximum step, the frequency is
* corrected for the trapezoidal rule, which turns an oscillation at f
* into one at atan(pi f h)/(pi h).

let tfirst = -1
let tmiddle = -1
let tlast = -1
let swing_pp = -1
let vreg_early = -1
let vreg_late = -1
let te = ts + twindow
let tmid = ts + twindow/2

* The count starts at the second rise. A mismatch run at tt once read the
* first rise at the window's start itself, and such a point did not count.
let rise_first = 2
let rise_middle = rise_first + ncycles/2
let rise_last = rise_first + ncycles

meas tran tfirst when vtank=0 rise=$&rise_first td=$&ts
meas tran tmiddle when vtank=0 rise=$&rise_middle td=$&ts
meas tran tlast when vtank=0 rise=$&rise_last td=$&ts
meas tran swing_pp pp vtank from=$&ts to=$&te
meas tran vreg_early avg vregulated from=$&ts to=$&tmid
meas tran vreg_late avg vregulated from=$&tmid to=$&te

* a point counts once the tank, vreg and the frequency have settled
let swing = swing_pp/2
let drift_mv = 1000*abs(vreg_late - vreg_early)
let fpoint = -1
let fdrift_pct = 100
let counted = 0
if (tfirst > ts) & (tmiddle > tfirst) & (tlast > tmiddle) & (tlast < te) & (swing_pp > 0)
  let f_early = (rise_middle - rise_first)/(tmiddle - tfirst)
  let f_late = (rise_last - rise_middle)/(tlast - tmiddle)
  let fdrift_pct = 100*abs(f_late - f_early)/f_late
  if (swing >= swing_settled/2) & (drift_mv < 1) & (fdrift_pct < fdrift_limit_pct)
    let fpoint = ncycles/(tlast - tfirst)
    if $?trapezoid_step
      let fpoint = tan(pi*fpoint*$trapezoid_step)/(pi*$trapezoid_step)
    end
    let counted = 1
  end
end
