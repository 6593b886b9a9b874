1 MHz amplitude measure on 0.3 V at 1 MHz beside 0.5 V at 3 MHz and a DC offset
vsig1 outp mid dc 0.2 sin(0 0.3 1meg 0 0 40)
vsig3 mid 0 dc 0 sin(0 0.5 3meg)
vref outn 0 dc 0
.control
set num_threads=1
tran 2n 6u 0 2n
let win0 = 3e-6
let win1 = 6e-6
.endc
.include ../../benches/dft.inc
.control
echo "amp1m = $&amp1m"
.endc
.end
