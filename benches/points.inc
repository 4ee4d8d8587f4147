* ----------------------------------------------------------------------
* points.inc  measure every point of the schedule
* ----------------------------------------------------------------------
* Expects the schedule and the window settings; leaves f_mhz, swing_v and
* ncounted. The settled swing is taken at the end of point 0.

let vtank = v(xdut.tankp) - v(xdut.tankn)
let vregulated = v(xdut.vreg)

let ts = point_end[0] - twindow
let swing_settled = 0
.include window.inc
let swing_settled = swing
echo "settled swing: $&swing_settled V"

let f_mhz = vector(npoints)
let swing_v = vector(npoints)
let ncounted = 0
let kpoint = 0
while kpoint < npoints
  let ts = point_end[kpoint] - twindow
.include window.inc
  let f_mhz[kpoint] = fpoint/1e6
  let swing_v[kpoint] = swing
  let ncounted = ncounted + counted
  let code = point_code[kpoint]
  let vt = point_vtune[kpoint]
  let fm = fpoint/1e6
  echo "point $&kpoint: code $&code, vtune $&vt V, $&fm MHz, swing $&swing V, vreg drift $&drift_mv mV, frequency drift $&fdrift_pct %, counted $&counted"
  let kpoint = kpoint + 1
end
