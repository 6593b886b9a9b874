* Loop gain from the impedance at an injection node with the loop closed and broken there:
* complex vectors zclosed and zopen from an AC sweep that includes 1 kHz, and T = zopen /
* zclosed - 1. Leaves loop_gain (|T| at 1 kHz), loop_ugf (Hz) and loop_pm_deg, or -1.
.control
let tloop = zopen / zclosed - 1
let tloopdb = db(tloop)
let tloopph = 180 / pi * cph(tloop)
let tloopmag = mag(tloop)
let loop_ugf = -1
let loopph = -1000
let loop_gain = -1
meas ac loop_ugf when tloopdb=0 fall=last
meas ac loopph find tloopph at=loop_ugf
meas ac loop_gain find tloopmag at=1e3
let loop_pm_deg = -1
if loop_ugf > 0 & loopph > -900 & loop_gain > 0
  let loop_pm_deg = 180 + loopph
end
.endc
