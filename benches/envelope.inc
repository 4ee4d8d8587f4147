* ----------------------------------------------------------------------
* envelope.inc  tank swing in slices after power-down release
* ----------------------------------------------------------------------
* Expects vtank, t_release, tslice, envelope_step and envelope_end. Prints
* "envelope <t_ns> <swing_V>" for each slice that ends a whole number of
* steps after t_release, up to envelope_end, with the swing as half the
* slice's peak-to-peak. A slice whose measure fails prints nothing.

let envelope_count = floor(envelope_end/envelope_step + 0.5)
let envelope_index = 1
while envelope_index <= envelope_count
  let envelope_stop = t_release + envelope_index*envelope_step
  let envelope_start = envelope_stop - tslice
  let envelope_pp = -1
  meas tran envelope_pp pp vtank from=$&envelope_start to=$&envelope_stop
  if envelope_pp >= 0
    let envelope_ns = 1e9*envelope_index*envelope_step
    let envelope_swing = envelope_pp/2
    echo "envelope $&envelope_ns $&envelope_swing"
  end
  let envelope_index = envelope_index + 1
end
