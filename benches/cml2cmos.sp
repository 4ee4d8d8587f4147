* rostank converter bench: CMOS levels from the /2 output's swing
* ----------------------------------------------------------------------
* cml2cmos.sp  converter output against the rails at 2.7 GHz
* ----------------------------------------------------------------------

.include cml_drive.inc
.param tran_step = 10p
.csparam tran_step = {tran_step}
.csparam half_cycle = {half_cycle}

.control
set num_threads=1
save v(clock) v(vdd) v(vss) i(vsupply)

* 48 cycles for the input bias (20 k into 34 fF, 0.7 ns) and the
* divider behind to settle, then 32 cycles judged
let nsettle = 48
let ncycles = 32
let period = 2*half_cycle
let tstart = nsettle*period
let tstop = tstart + ncycles*period
tran $&tran_step $&tstop 0 $&tran_step

let vlevel = v(clock)
let vtop = v(vdd)
let vbottom = v(vss)
.include rails.inc

let supply_avg = -1
meas tran supply_avg avg i(vsupply) from=$&tstart to=$&tstop
let level_top = -1
meas tran level_top avg v(vdd) from=$&tstart to=$&tstop

if (rail_gap >= 0) & (level_top > 0)
  let gap_pct = 100*rail_gap/level_top
  let supply_ua = -1e6*supply_avg
  echo "out_rail_gap_pct = $&gap_pct"
  echo "supply_current_ua = $&supply_ua"
else
  echo "output levels not measured over $&ncycles cycles"
end
.endc

.end
