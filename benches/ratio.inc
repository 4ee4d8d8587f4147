* ----------------------------------------------------------------------
* ratio.inc  divided output against the tank over one span
* ----------------------------------------------------------------------
* Expects vtank, vdivided, ratio, ts, te and ncycles (tank cycles, a
* multiple of ratio); leaves ratio_error_pct (-1 when either count does
* not fit between ts and te).

* both counts start at the second rise, as in window.inc
let ndivided = ncycles/ratio
let rise_tank = ncycles + 2
let rise_divided = ndivided + 2
let ttank_first = -1
let ttank_last = -1
let tdiv_first = -1
let tdiv_last = -1
meas tran ttank_first when vtank=0 rise=2 td=$&ts
meas tran ttank_last when vtank=0 rise=$&rise_tank td=$&ts
meas tran tdiv_first when vdivided=0 rise=2 td=$&ts
meas tran tdiv_last when vdivided=0 rise=$&rise_divided td=$&ts

* A failed measure keeps its -1, which also lies below te, so each last
* rise must follow its first.
let ratio_error_pct = -1
let f_tank = 0
let f_divided = 0
if (ttank_first > ts) & (ttank_last > ttank_first) & (ttank_last < te) & (tdiv_first > ts) & (tdiv_last > tdiv_first) & (tdiv_last < te)
  let f_tank = ncycles/(ttank_last - ttank_first)
  let f_divided = ndivided/(tdiv_last - tdiv_first)
  let ratio_error_pct = 100*abs(ratio*f_divided - f_tank)/f_tank
end
