intermodulation measure on a cubic y = x - 0.1 x^3, IIP3 8.239 dBV
vtone1 x xmid dc 0 sin(0 0.2 11meg)
vtone2 xmid 0 dc 0 sin(0 0.2 21meg)
bcubic outp 0 v = v(x) - 0.1 * v(x) * v(x) * v(x)
vref outn 0 dc 0
rload outp 0 1k
.control
set num_threads=1
let tone_amp = 0.2
let gain1m = 1
tran 1n 7.5u 0 1n
let win0 = 2.5e-6
let win1 = 7.5e-6
.endc
.include ../../benches/dft.inc
.include ../../benches/im3.inc
.control
echo "iip3_dbv = $&iip3_dbv"
.endc
.end
