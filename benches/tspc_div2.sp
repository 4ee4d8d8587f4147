* rostank TSPC bench: divide-by-2 of the converter's clock at 2.7 GHz
* ----------------------------------------------------------------------
* tspc_div2.sp  TSPC divider ratio behind the drawn converter
* ----------------------------------------------------------------------

.include cml_drive.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.csparam half_cycle = {half_cycle}

.control
set num_threads=1
save v(clock) v(out4) v(vdd)

* 48 cycles for the converter's input bias and the divider to settle,
* then 48 clock cycles, 24 of out4, counted in a window six cycles longer
let nsettle = 48
let ncycles = 48
let period = 2*half_cycle
let ts = nsettle*period
let te = ts + (ncycles + 6)*period
tran $&tran_step $&te 0 $&tran_step

let level_top = -1
meas tran level_top avg v(vdd) from=$&ts to=$&te
let vtank = v(clock) - level_top/2
let vdivided = v(out4) - level_top/2
let ratio = 2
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
