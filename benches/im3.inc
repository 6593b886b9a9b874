* Out-of-band IIP3 (dBV) from the 1 MHz product amp1m of two tones of tone_amp
* each (V peak differential), referred to the input by the passband gain gain1m.
.control
if amp1m <= 0 | gain1m <= 0 | tone_amp <= 0
  echo "Error: no intermodulation product, passband gain or tone amplitude"
  quit 1
end
let pin_dbv = 20 * log10(tone_amp / sqrt(2))
let pim3_dbv = 20 * log10(amp1m / gain1m / sqrt(2))
let iip3_dbv = pin_dbv + (pin_dbv - pim3_dbv) / 2
.endc
