* Phase margin of a loop from the overshoot of its step response: vector "ostep" from
* a transient, the step at tstep, settled by tend. The loop is taken as second order,
* so a response with no overshoot gives 76.3 deg, the margin at critical damping.
.control
let ostart = 1e9
let ofinal = 1e9
let opeak = 1e9
let ovalley = 1e9
meas tran ostart find ostep at=$&tstep
meas tran ofinal find ostep at=$&tend
meas tran opeak max ostep from=$&tstep to=$&tend
meas tran ovalley min ostep from=$&tstep to=$&tend
if ostart = 1e9 | ofinal = 1e9 | opeak = 1e9 | ovalley = 1e9
  echo "Error: step response not measured"
  quit 1
end
let ostepsize = ofinal - ostart
if abs(ostepsize) < 1e-6
  echo "Error: no step in the response"
  quit 1
end
let overshoot = (opeak - ofinal) / ostepsize
if ostepsize < 0
  let overshoot = (ovalley - ofinal) / ostepsize
end
let step_pm_deg = 76.3
if overshoot > 1e-4
  let zeta = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
  let step_pm_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
end
.endc
