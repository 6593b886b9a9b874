step margin on a series RLC of damping 0.3, phase margin 33.3 deg
vstep drive 0 dc 0 pwl(0 0 100n 0 100.01n 1)
rser drive mid {2 * 0.3 * 31.6228}
lser mid outp 1u
cser outp 0 1n
vref outn 0 dc 0
.control
set num_threads=1
tran 0.1n 2u 0 0.1n
let ostep = v(outp) - v(outn)
let tstep = 100e-9
let tend = 2e-6
.endc
.include ../../benches/overshoot.inc
.control
echo "overshoot = $&overshoot"
echo "step_pm_deg = $&step_pm_deg"
.endc
.end
