settling measure on a first-order step of 100 ns time constant, 1% at 460.5 ns
vstep drive 0 dc 0 pwl(0 0 100n 0 100.001n 0.2)
rrc drive outp 1k
crc outp 0 100p
vref outn 0 dc 0
.control
set num_threads=1
tran 1n 2u 0 1n
let final = 0.2
let tstart = 100e-9
let tend = 2e-6
.endc
.include ../../benches/settle.inc
.control
echo "settle_us = $&settle_us"
.endc
.end
