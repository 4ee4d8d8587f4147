* ----------------------------------------------------------------------
* schedule.inc  code and tuning PWLs from the point lists
* ----------------------------------------------------------------------
* Expects npoints (two or more), point_code, point_vtune, point_time (how
* long each point lasts, the settle for point 0) and tedge. Leaves
* point_end and tstop. A held setting is written as two equal points.
* ngspice reads a[b[k]] wrongly, so indices go through a plain vector.

* point ends
let point_end = vector(npoints)
let point_end[0] = point_time[0]
let kpoint = 1
while kpoint < npoints
  let point_end[kpoint] = point_end[kpoint - 1] + point_time[kpoint]
  let kpoint = kpoint + 1
end
let tstop = point_end[npoints - 1]

* breakpoints, each change at the end of the point before
let npairs = 2*npoints - 1
let tvec = vector(npairs)
let pair_point = vector(npairs)
let kpair = 1
while kpair < npairs
  let kpoint = (kpair + 1)/2
  let tstep = point_end[kpoint - 1]
  let tvec[kpair] = tstep
  let tvec[kpair + 1] = tstep + tedge
  let pair_point[kpair] = kpoint - 1
  let pair_point[kpair + 1] = kpoint
  let kpair = kpair + 2
end

* code bits
let supply_level = @vsupply[dc]
let pwl_values = vector(2*npairs)
let bit = 0
while bit < 4
  let kpair = 0
  while kpair < npairs
    let index = pair_point[kpair]
    let code_now = point_code[index]
    let level = floor(code_now/2^bit) - 2*floor(code_now/2^(bit + 1))
    let pwl_values[2*kpair] = tvec[kpair]
    let pwl_values[2*kpair + 1] = level*supply_level
    let kpair = kpair + 1
  end

  * alter cannot take the bit from a variable: $bit[pwl] reads as a list index
  if bit = 0
    alter @vcode0[pwl] = pwl_values
  end
  if bit = 1
    alter @vcode1[pwl] = pwl_values
  end
  if bit = 2
    alter @vcode2[pwl] = pwl_values
  end
  if bit = 3
    alter @vcode3[pwl] = pwl_values
  end
  let bit = bit + 1
end

* tuning voltage
let kpair = 0
while kpair < npairs
  let index = pair_point[kpair]
  let pwl_values[2*kpair] = tvec[kpair]
  let pwl_values[2*kpair + 1] = point_vtune[index]
  let kpair = kpair + 1
end
alter @vtuning[pwl] = pwl_values
