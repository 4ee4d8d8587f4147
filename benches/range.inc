* ----------------------------------------------------------------------
* range.inc  per-code range, edges and overlap of the points
* ----------------------------------------------------------------------
* Expects npoints, point_code and f_mhz; leaves code_min and code_max for
* codes 0 to 11 (1e12 and 0 where a code has no point), f_low, f_high and
* overlap (1e12 where no two adjacent codes were run). Higher codes tune
* lower, so the overlap of codes c-1 and c is code_max[c] - code_min[c-1].

let ncodes_all = 12
let code_min = vector(ncodes_all)
let code_max = vector(ncodes_all)
let code = 0
while code < ncodes_all
  let code_min[code] = 1e12
  let code_max[code] = 0
  let code = code + 1
end

let kpoint = 0
while kpoint < npoints
  let code = point_code[kpoint]
  let fk = f_mhz[kpoint]
  if fk < code_min[code]
    let code_min[code] = fk
  end
  if fk > code_max[code]
    let code_max[code] = fk
  end
  let kpoint = kpoint + 1
end

let f_low = 1e12
let f_high = 0
let overlap = 1e12
let code = 0
while code < ncodes_all
  if code_max[code] > 0
    if code_min[code] < f_low
      let f_low = code_min[code]
    end
    if code_max[code] > f_high
      let f_high = code_max[code]
    end
    if code > 0
      let below = code - 1
      if code_max[below] > 0
        let gap = code_max[code] - code_min[below]
        if gap < overlap
          let overlap = gap
        end
      end
    end
  end
  let code = code + 1
end
