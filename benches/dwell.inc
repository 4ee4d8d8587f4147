* ----------------------------------------------------------------------
* dwell.inc  point lengths from the code and tuning steps
* ----------------------------------------------------------------------
* Expects npoints, point_code, point_vtune, point_time[0] (the settle),
* dwell, unit_dwell and vtune_dwell. A unit that turns off holds the
* frequency low while its nodes charge to the off bias, with a time
* constant near 30 ns, so each unit turned off lengthens the point by
* unit_dwell; a tuning step adds vtune_dwell per volt for the varactor's
* gate bias.

let kpoint = 1
while kpoint < npoints
  let code_before = point_code[kpoint - 1]
  let code_after = point_code[kpoint]
  let units_off = 0
  let bit = 0
  while bit < 4
    let was_on = floor(code_before/2^bit) - 2*floor(code_before/2^(bit + 1))
    let is_on = floor(code_after/2^bit) - 2*floor(code_after/2^(bit + 1))
    if (was_on = 1) & (is_on = 0)
      let units_off = units_off + 2^bit
    end
    let bit = bit + 1
  end
  let vtune_step = abs(point_vtune[kpoint] - point_vtune[kpoint - 1])
  let point_time[kpoint] = dwell + units_off*unit_dwell + vtune_step*vtune_dwell
  let kpoint = kpoint + 1
end
