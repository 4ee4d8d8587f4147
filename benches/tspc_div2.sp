* rostank TSPC bench: divide-by-2 of the converter's clock at the top of the range
* ----------------------------------------------------------------------
* tspc_div2.sp  TSPC divider ratio behind the drawn divider and converter
* ----------------------------------------------------------------------

* The clock comes from the drawn CML divider and converter, driven by the
* tank's smallest swing at 5.3 GHz, because the converter's duty there
* sets the TSPC stages' evaluation time: at ss_cold in the IP its clock is
* high for 56 % of each period, which an ideal CML drive did not give.
.include tank_drive.inc
.csparam f_drive = {f_drive}
.options klu

.control
set num_threads=1
save v(xprescaler.clock) v(out4) v(vdd)

* 48 tank cycles to settle, then 32 clock cycles, 16 of out4, counted in
* a window of 80 tank cycles: out4's 18th rise after ts comes at most 18
* of its periods (72 tank cycles) after ts, so the window leaves two of
* its periods to spare whatever out4's phase at ts
let f_tank   = f_drive
let nsettle  = 48
let ts       = nsettle/f_tank
let te       = (nsettle + 80)/f_tank
let tstep    = 10p
tran $&tstep $&te 0 $&tstep

let level_top = -1
meas tran level_top avg v(vdd) from=$&ts to=$&te
let vtank = v(xprescaler.clock) - level_top/2
let vdivided = v(out4) - level_top/2
let ratio = 2
let ncycles = 32
.include ratio.inc

if (level_top > 0) & (ratio_error_pct >= 0)
  let f_clock_mhz = f_tank/1e6
  let f_out_mhz = f_divided/1e6
  echo "clock $&f_clock_mhz MHz, out4 $&f_out_mhz MHz"
  echo "div2_error_pct = $&ratio_error_pct"
else
  echo "division not measured over $&ncycles clock cycles"
end
.endc

.end
