* Out-of-band IIP3 from the 1 MHz product of tones at 11 and 21 MHz. Expects the
* vectors tone_amp (peak differential EMF of each tone), gain1m (linear passband
* gain at 1 MHz) and the transient of outp and outn. Leaves iip3_dbv.
.control
let vout = v(outp) - v(outn)
let wsin = vout * sin(2 * pi * 1e6 * time)
let wcos = vout * cos(2 * pi * 1e6 * time)
let isin = 1e9
let icos = 1e9
meas tran isin integ wsin from=2.5u to=7.5u
meas tran icos integ wcos from=2.5u to=7.5u
if isin = 1e9 | icos = 1e9
  echo "Error: intermodulation measure failed"
  quit 1
end
let im3_out = (2 / 5e-6) * sqrt(isin^2 + icos^2)
if im3_out <= 0 | gain1m <= 0
  echo "Error: no intermodulation product or no passband gain"
  quit 1
end
let pin_dbv = 20 * log10(tone_amp / sqrt(2))
let pim3_dbv = 20 * log10(im3_out / gain1m / sqrt(2))
let iip3_dbv = pin_dbv + (pin_dbv - pim3_dbv) / 2
.endc
