* ----------------------------------------------------------------------
* ripple.inc  content of the pin supply and of vreg at one frequency
* ----------------------------------------------------------------------
* Expects vpin, vregulated, t_ripple, ripple_freq and ripple_cycles; leaves
* supply_ripple and vreg_ripple, the amplitudes at ripple_freq over the
* ripple_cycles whole periods that start at t_ripple. Other tones whose
* periods fit a whole number of times into that window drop out.

let t_ripple_end = t_ripple + ripple_cycles/ripple_freq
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
let ripple_scale = 2*ripple_freq/ripple_cycles
let supply_ripple = ripple_scale*sqrt(a_supply_sin^2 + a_supply_cos^2)
let vreg_ripple = ripple_scale*sqrt(a_vreg_sin^2 + a_vreg_cos^2)
