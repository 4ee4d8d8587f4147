* ----------------------------------------------------------------------
* switch.inc  bank switch voltages in settled windows
* ----------------------------------------------------------------------
* Expects npoints, point_code, point_end, twindow, tsettled, tstop and
* bias_settle, and the nodes of one unit of bits 0 and 3 as sp0, sn0,
* gate0, sp3, sn3 and gate3. A unit's window is settled where its bit is on,
* or has been off for bias_settle before the window starts. Leaves
* off_trough and off_peak (the unit's nodes in its settled windows where
* its bit is off), junction_peak (the largest voltage across the switch,
* gate to node or node to bulk in windows where both units are settled), and
* the same three over the whole run after tsettled as step_node_trough,
* step_node_peak and step_junction_peak, code steps included. noff counts
* the windows that held an off unit, and switch_valid is 1 only where
* every figure was measured. Elementwise max(a, b) is written as
* (a + b + abs(a - b))/2.

* node envelopes of each unit
let high0 = (sp0 + sn0 + abs(sp0 - sn0))/2
let low0 = (sp0 + sn0 - abs(sp0 - sn0))/2
let high3 = (sp3 + sn3 + abs(sp3 - sn3))/2
let low3 = (sp3 + sn3 - abs(sp3 - sn3))/2

* largest junction voltage of each unit and of both
let gate_low0 = abs(gate0 - low0)
let gate_high0 = abs(gate0 - high0)
let gate_side0 = (gate_low0 + gate_high0 + abs(gate_low0 - gate_high0))/2
let junction0 = (gate_side0 + abs(sp0 - sn0) + abs(gate_side0 - abs(sp0 - sn0)))/2
let junction0 = (junction0 + abs(high0) + abs(junction0 - abs(high0)))/2
let junction0 = (junction0 + abs(low0) + abs(junction0 - abs(low0)))/2
let gate_low3 = abs(gate3 - low3)
let gate_high3 = abs(gate3 - high3)
let gate_side3 = (gate_low3 + gate_high3 + abs(gate_low3 - gate_high3))/2
let junction3 = (gate_side3 + abs(sp3 - sn3) + abs(gate_side3 - abs(sp3 - sn3)))/2
let junction3 = (junction3 + abs(high3) + abs(junction3 - abs(high3)))/2
let junction3 = (junction3 + abs(low3) + abs(junction3 - abs(low3)))/2
let junction = (junction0 + junction3 + abs(junction0 - junction3))/2
let node_high = (high0 + high3 + abs(high0 - high3))/2
let node_low = (low0 + low3 - abs(low0 - low3))/2

* settled windows
let off_trough = 10
let off_peak = -10
let junction_peak = -1
let noff = 0
let off_since0 = -1
let off_since3 = -1
let kpoint = 0
while kpoint < npoints
  let te = point_end[kpoint]
  let ts = te - twindow
  let tstart = 0
  if kpoint > 0
    let tstart = point_end[kpoint - 1]
  end
  let code_now = point_code[kpoint]
  let bit0 = code_now - 2*floor(code_now/2)
  let bit3 = floor(code_now/8) - 2*floor(code_now/16)

  * time since each unit turned off
  if bit0 = 0
    if off_since0 < 0
      let off_since0 = tstart
    end
  else
    let off_since0 = -1
  end
  if bit3 = 0
    if off_since3 < 0
      let off_since3 = tstart
    end
  else
    let off_since3 = -1
  end
  let settled0 = (bit0 eq 1) | ((off_since0 ge 0) & (ts - off_since0 ge bias_settle))
  let settled3 = (bit3 eq 1) | ((off_since3 ge 0) & (ts - off_since3 ge bias_settle))

  if settled0 & settled3
    let window_junction = -1
    meas tran window_junction max junction from=$&ts to=$&te
    if window_junction > junction_peak
      let junction_peak = window_junction
    end
  end

  if (bit0 = 0) & settled0
    let window_low = 10
    let window_high = -10
    meas tran window_low min low0 from=$&ts to=$&te
    meas tran window_high max high0 from=$&ts to=$&te
    if window_low < off_trough
      let off_trough = window_low
    end
    if window_high > off_peak
      let off_peak = window_high
    end
    let noff = noff + 1
  end
  if (bit3 = 0) & settled3
    let window_low = 10
    let window_high = -10
    meas tran window_low min low3 from=$&ts to=$&te
    meas tran window_high max high3 from=$&ts to=$&te
    if window_low < off_trough
      let off_trough = window_low
    end
    if window_high > off_peak
      let off_peak = window_high
    end
    let noff = noff + 1
  end
  let kpoint = kpoint + 1
end

* the whole run after the settle, code steps included
let step_node_trough = 10
let step_node_peak = -10
let step_junction_peak = -1
meas tran step_node_trough min node_low from=$&tsettled to=$&tstop
meas tran step_node_peak max node_high from=$&tsettled to=$&tstop
meas tran step_junction_peak max junction from=$&tsettled to=$&tstop

let switch_valid = (noff gt 0) & (off_trough lt 10) & (off_peak gt -10) & (junction_peak ge 0) & (step_junction_peak ge 0)
