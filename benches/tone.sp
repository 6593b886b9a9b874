whole filter, enable edge then a 1 MHz tone
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
.param tone_amp=0.2
vdiff vdiff 0 dc 0 ac 1 sin(0 {tone_amp} 1meg)
vampset ampset 0 dc {tone_amp}

.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.control

* TRANSIENT FROM POWER-DOWN
* The tone runs from t = 0, en rises at 100 ns, and three whole cycles after 3 us are read.
save outp outn
tran 2n 6u 0 2n
let win0 = 3e-6
let win1 = 6e-6
.endc
.include benches/dft.inc
.control
let code = best
let gain_db = 20 * log10(amp1m / @vampset[dc])
print code gain_db
.endc
.end
