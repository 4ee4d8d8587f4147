* ----------------------------------------------------------------------
* rails.inc  how far a CMOS output stops short of its rails
* ----------------------------------------------------------------------
* Expects vlevel (the output), vtop and vbottom (the rails), tstart,
* period and ncycles; leaves rail_gap, the worst over the cycles of the
* top rail less the cycle's highest level and of the cycle's lowest level
* above the bottom rail, in volts, a level beyond its rail counting as
* none (-1 when a measure failed). The
* sentinels are set before every measure, because a failed one keeps the
* value of the previous pass.

let rail_gap = -1
let gap_worst = 0
let cycles_held = 0
let kcycle = 0
while kcycle < ncycles
  let t1 = tstart + kcycle*period
  let t2 = t1 + period
  let level_high = -1e9
  let level_low = 1e9
  let top_level = -1e9
  let bottom_level = 1e9
  meas tran level_high max vlevel from=$&t1 to=$&t2
  meas tran level_low min vlevel from=$&t1 to=$&t2
  meas tran top_level avg vtop from=$&t1 to=$&t2
  meas tran bottom_level avg vbottom from=$&t1 to=$&t2
  if (level_high > -1e9) & (level_low < 1e9) & (top_level > -1e9) & (bottom_level < 1e9)
    let cycles_held = cycles_held + 1
    let gap_high = top_level - level_high
    let gap_low = level_low - bottom_level
    if gap_high > gap_worst
      let gap_worst = gap_high
    end
    if gap_low > gap_worst
      let gap_worst = gap_low
    end
  end
  let kcycle = kcycle + 1
end
if cycles_held = ncycles
  let rail_gap = gap_worst
end
