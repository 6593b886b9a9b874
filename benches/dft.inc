* Amplitude of the 1 MHz component of v(outp) - v(outn) over whole periods from
* win0 to win1 of the current transient. Leaves amp1m (V peak).
.control
let vout = v(outp) - v(outn)
let wsin = vout * sin(2 * pi * 1e6 * time)
let wcos = vout * cos(2 * pi * 1e6 * time)
let isin = 1e9
let icos = 1e9
meas tran isin integ wsin from=$&win0 to=$&win1
meas tran icos integ wcos from=$&win0 to=$&win1
if isin = 1e9 | icos = 1e9
  echo "Error: 1 MHz component not measured"
  quit 1
end
let amp1m = (2 / (win1 - win0)) * sqrt(isin^2 + icos^2)
.endc
