whole filter, enable edge then a 1 MHz tone
.include circuits/chanfilter.spice
.include benches/fixture.inc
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
let vout = v(outp) - v(outn)
let wsin = vout * sin(2 * pi * 1e6 * time)
let wcos = vout * cos(2 * pi * 1e6 * time)
let isin = 1e9
let icos = 1e9
meas tran isin integ wsin from=3u to=6u
meas tran icos integ wcos from=3u to=6u
if isin = 1e9 | icos = 1e9
  echo "Error: tone measure failed"
  quit 1
end
let amplitude = (2 / 3e-6) * sqrt(isin^2 + icos^2)
let code = best
let gain_db = 20 * log10(amplitude / @vampset[dc])
print code gain_db
.endc
.end
