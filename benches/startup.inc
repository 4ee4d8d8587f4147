* ----------------------------------------------------------------------
* startup.inc  final swing and time to 80 % of it
* ----------------------------------------------------------------------
* Expects vtank, t_release, tflat_start, tflat_mid, tflat_end and tslice;
* leaves final_swing (half the peak-to-peak of the second flat half),
* flatness_pct and t80 (from t_release to the end of the first slice at
* 80 % of the final swing, -1 when none is).

let flat_first = -1
let flat_second = -1
meas tran flat_first pp vtank from=$&tflat_start to=$&tflat_mid
meas tran flat_second pp vtank from=$&tflat_mid to=$&tflat_end
let final_swing = flat_second/2
let flatness_pct = 100
if flat_second > 0
  let flatness_pct = 100*abs(flat_second - flat_first)/flat_second
end

let t80 = -1
let ts = t_release
while (ts < tflat_start) & (t80 < 0)
  let te = ts + tslice
  let slice_pp = -1
  meas tran slice_pp pp vtank from=$&ts to=$&te
  if slice_pp >= 1.6*final_swing
    let t80 = te - t_release
  end
  let ts = te
end
