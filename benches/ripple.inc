* ----------------------------------------------------------------------
* ripple.inc  1 MHz content of the pin supply and of vreg
* ----------------------------------------------------------------------
* Expects vpin, vregulated, t_ripple and ripple_freq; leaves supply_ripple
* and vreg_ripple, the amplitudes at ripple_freq over the one period that
* starts at t_ripple.

let t_ripple_end = t_ripple + 1/ripple_freq
let phase_now = 2*pi*ripple_freq*(time - t_ripple)
let supply_sin = vpin*sin(phase_now)
let supply_cos = vpin*cos(phase_now)
let vreg_sin = vregulated*sin(phase_now)
let vreg_cos = vregulated*cos(phase_now)
let a_supply_sin = 0
let a_supply_cos = 0
let a_vreg_sin = 0
let a_vreg_cos = 0
meas tran a_supply_sin integ supply_sin from=$&t_ripple to=$&t_ripple_end
meas tran a_supply_cos integ supply_cos from=$&t_ripple to=$&t_ripple_end
meas tran a_vreg_sin integ vreg_sin from=$&t_ripple to=$&t_ripple_end
meas tran a_vreg_cos integ vreg_cos from=$&t_ripple to=$&t_ripple_end
let supply_ripple = 2*ripple_freq*sqrt(a_supply_sin^2 + a_supply_cos^2)
let vreg_ripple = 2*ripple_freq*sqrt(a_vreg_sin^2 + a_vreg_cos^2)
