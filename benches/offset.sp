Op-amp offset in unity-gain differential feedback

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ven en 0 pwl(0 0 20n 0 21n {vdd})
venb enb 0 pwl(0 {vdd} 20n {vdd} 21n 0)
ibias vdd nbias pwl(0 0 20n 0 21n 20u)

* DEVICE UNDER TEST
xdut outn outp outp outn vcm nbias en enb vdd 0 opamp
cload outp outn 2p

.control
set num_threads=1
save v(outp) v(outn)
option method=gear
tran 1n 1u
let vos = 1e9
let vdiff = v(outp) - v(outn)
meas tran vos find vdiff at=1u
if abs(vos) > 1e6
  echo "Error: offset measure failed"
else
  let vos_mv = vos * 1e3
  echo "vos_mv = $&vos_mv"
end
.endc
.end
