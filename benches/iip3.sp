out-of-band IIP3, tones at 11 and 21 MHz, 5 MHz code
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
.param tone_amp=0.2
vampset ampset 0 dc {tone_amp}
vtone1 vdiff vmid dc 0 ac 1 sin(0 {tone_amp} 11meg)
vtone2 vmid 0 dc 0 sin(0 {tone_amp} 21meg)

.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.control

* PASSBAND GAIN AT THE PRODUCT
save outp outn
ac lin 1 1meg 1meg
let gain_ac = mag(v(outp) - v(outn))
set gainvalue = "$&gain_ac"
setplot const
let gain1m = $gainvalue
let tone_amp = @vampset[dc]

* TWO TONES AFTER THE ENABLE EDGE
* Five whole periods of the 1 MHz product from 2.5 us, inside an 8 us transient.
save outp outn
tran 1n 7.5u 0 1n
let win0 = 2.5e-6
let win1 = 7.5e-6
.endc
.include benches/dft.inc
.include benches/im3.inc
.control
let code = best
print code iip3_dbv
.endc
.end
