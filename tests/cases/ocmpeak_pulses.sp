common-mode peak measure on five pulses of known height, the largest one negative
vcm1 c1 0 dc 0 pwl(0 0 1u 0 1.1u 0.05 1.2u 0)
vcm2 c2 0 dc 0 pwl(0 0 1u 0 1.1u -0.12 1.2u 0)
vcm3 c3 0 dc 0 pwl(0 0 1u 0 1.1u 0.08 1.2u 0)
vcm4 c4 0 dc 0 pwl(0 0 1u 0 1.1u -0.02 1.2u 0)
vcm5 c5 0 dc 0 pwl(0 0 0.05u 0.3 0.06u 0 1u 0 1.1u 0.1 1.2u 0)
rl1 c1 0 1k
rl2 c2 0 1k
rl3 c3 0 1k
rl4 c4 0 1k
rl5 c5 0 1k
.control
set num_threads=1
tran 1n 2u 0 1n
let ocm1 = v(c1)
let ocm2 = v(c2)
let ocm3 = v(c3)
let ocm4 = v(c4)
let ocm5 = v(c5)
let tfrom = 100e-9
let tto = 2e-6
.endc
.include ../../benches/ocmpeak.inc
.control
echo "ocm_peak = $&ocm_peak"
.endc
.end
