* ----------------------------------------------------------------------
* points.inc  measure every point of the schedule
* ----------------------------------------------------------------------
* Expects the schedule and the window settings; leaves f_mhz, swing_v,
* ncounted and swing_settled, the largest swing of any settled point.

let vtank = v(xdut.tankp) - v(xdut.tankn)
let vregulated = v(xdut.vreg)

* The reference swing is the largest of the settled points, never the
* first point's, because the first point of several benches is code 11 at
* 0.2 V, where a tank that barely starts would set a reference it meets
* itself. A point counts from a quarter of it. A working code 11 swings
* 0.4 times code 0 at ss and 85 C, and a tank that nearly stopped there
* swung 0.16 times. The floor, 0.1 V of differential amplitude, lies far
* above the 1 mV that the start-up noise leaves in a dead tank.
let swing_floor = 0.1

* frequency, swing and drift of each point, judged on drift alone
let swing_settled = 0
let f_mhz = vector(npoints)
let swing_v = vector(npoints)
let held_v = vector(npoints)
let drift_v = vector(npoints)
let fdrift_v = vector(npoints)
let kpoint = 0
while kpoint < npoints
  let ts = point_end[kpoint] - twindow
.include window.inc
  let f_mhz[kpoint] = fpoint/1e6
  let swing_v[kpoint] = swing
  let held_v[kpoint] = counted
  let drift_v[kpoint] = drift_mv
  let fdrift_v[kpoint] = fdrift_pct
  let kpoint = kpoint + 1
end

* reference swing
let swing_reference = 0
let kpoint = 0
while kpoint < npoints
  if (held_v[kpoint] = 1) & (swing_v[kpoint] > swing_reference)
    let swing_reference = swing_v[kpoint]
  end
  let kpoint = kpoint + 1
end
let swing_settled = swing_reference
echo "settled swing: $&swing_settled V"

* a point counts from a quarter of the reference and above the floor
let ncounted = 0
let kpoint = 0
while kpoint < npoints
  let counted = 0
  let sk = swing_v[kpoint]
  if (held_v[kpoint] = 1) & (sk >= swing_settled/4) & (sk >= swing_floor)
    let counted = 1
  else
    let f_mhz[kpoint] = -1e-6
  end
  let ncounted = ncounted + counted
  let code = point_code[kpoint]
  let vt = point_vtune[kpoint]
  let fm = f_mhz[kpoint]
  let dm = drift_v[kpoint]
  let fd = fdrift_v[kpoint]
  echo "point $&kpoint: code $&code, vtune $&vt V, $&fm MHz, swing $&sk V, vreg drift $&dm mV, frequency drift $&fd %, counted $&counted"
  let kpoint = kpoint + 1
end
