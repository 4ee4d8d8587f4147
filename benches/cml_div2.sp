* rostank_cml_div2 bench: /2 at the top of the tuning range, driven by the tank's swing
* ----------------------------------------------------------------------
* cml_div2.sp  divider ratio at the highest tank frequency
* ----------------------------------------------------------------------

.include tank_drive.inc
.csparam f_drive = {f_drive}

.options klu

.control
set num_threads=1
save v(tankp) v(tankn) v(out2p) v(out2n) v(out2qp) v(out2qn)

* settling cycles, then the counted ones, all of the tank
let f_tank   = f_drive
let nsettle  = 48
let ncycles  = 64
let ts       = nsettle/f_tank
let te       = (nsettle + ncycles + 8)/f_tank
let tstep    = 10p
tran $&tstep $&te 0 $&tstep

let vtank = v(tankp) - v(tankn)
let ratio = 2

let vdivided = v(out2p) - v(out2n)
.include ratio.inc
let error_i = ratio_error_pct
let f_i = f_divided/1e6

let vdivided = v(out2qp) - v(out2qn)
.include ratio.inc
let error_q = ratio_error_pct
let f_q = f_divided/1e6

* swings over the counted span
let drive_pp = -1
let out_pp = -1
meas tran drive_pp pp vtank from=$&ts to=$&te
let vhalf = v(out2p) - v(out2n)
meas tran out_pp pp vhalf from=$&ts to=$&te

if (error_i >= 0) & (error_q >= 0) & (drive_pp > 0) & (out_pp > 0)
  let f_mhz = f_tank/1e6
  echo "tank $&f_mhz MHz, I $&f_i MHz, Q $&f_q MHz"
  let drive_swing = drive_pp/2
  let out_swing = out_pp/2
  echo "drive_swing_v = $&drive_swing"
  echo "out_swing_v = $&out_swing"
  let error_pct = error_i
  if error_q > error_i
    let error_pct = error_q
  end
  echo "div2_error_pct = $&error_pct"
else
  echo "the divided outputs were not measured, so no ratio is printed"
end
.endc

.end
