* Response figures from a fine AC sweep of outp and outn against a 1 V differential
* drive: cutoff at 3 dB under the 1 kHz gain, gain at 1 MHz, ripple up to the
* ripple band edge (fc / 1.0592 for the 0.5 dB prototype) and rejection at 2 fc.
.control
save outp outn
ac dec 200 1k 30meg
let gain_db = db(v(outp) - v(outn))
let gain0 = 1e9
let gain1m = 1e9
meas ac gain0 find gain_db at=1e3
meas ac gain1m find gain_db at=1e6
let corner_db = gain0 - 3
let fcut = -1
meas ac fcut when gain_db=$&corner_db fall=last
if fcut < 0
  echo "Error: cutoff not measured"
  quit 1
end
let fedge = fcut / 1.0592
let f2 = 2 * fcut
let gmax = 1e9
let gmin = 1e9
let gain2fc = 1e9
meas ac gmax max gain_db from=1e3 to=$&fedge
meas ac gmin min gain_db from=1e3 to=$&fedge
meas ac gain2fc find gain_db at=$&f2
if gain1m = 1e9 | gmax = 1e9 | gmin = 1e9 | gain2fc = 1e9 | gain0 = 1e9
  echo "Error: response measure failed"
  quit 1
end
let fc_mhz = fcut / 1e6
let gain1m_db = gain1m
let ripple_db = gmax - gmin
let rej2fc_db = gain0 - gain2fc
.endc
