op-amp supply current and output common mode after the enable edge
.include circuits/opamp.spice

* SUPPLY, REFERENCE AND BIAS
* The bias block stays on its own supply, so the measured current is the op-amp's alone.
vsupply vdd 0 dc {vdd}
vcmref vcm 0 dc {vdd/2}
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias en enb ibe ibx1 ibx2 ibx3 ibx4 ready vdd 0 bias
xdx1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx2 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INVERTING STAGE
* Woken at 20 ns, with the 2.5 kOhm of a ladder port around it.
vsupplye vdde 0 dc {vdd}
vene ene 0 pwl(0 0 20n 0 21n {vdd})
venbe enbe 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xe spe sne ope one vcm ibe ene enbe vdde 0 opamp
rine1 vcm sne 2.5k
rine2 vcm spe 2.5k
rfbe1 ope sne 2.5k
rfbe2 one spe 2.5k
cloade ope one 2p

.control
set num_threads=1

* The output common mode is read over 1 to 3 us, not at one instant, because this stage
* can hold a common-mode limit cycle of a few MHz at ff_hot that a single sample hides.
save i(vsupplye) v(ope) v(one)
option method=gear
tran 0.2n 3u 0 0.2n
let idd = 1
meas tran idd avg i(vsupplye) from=1u to=1.2u
if idd >= 0
  echo "Error: supply current not measured"
  quit 1
end
let vocm = (v(ope) + v(one)) / 2 - @vcmref[dc]
let ocm1 = vocm
let ocm2 = vocm
let ocm3 = vocm
let ocm4 = vocm
let ocm5 = vocm
let tfrom = 1e-6
let tto = 3e-6
.endc
.include benches/ocmpeak.inc
.control
let ocmhigh = 1e9
let ocmlow = 1e9
meas tran ocmhigh max vocm from=1u to=3u
meas tran ocmlow min vocm from=1u to=3u
if ocmhigh = 1e9 | ocmlow = 1e9
  echo "Error: common-mode swing not measured"
  quit 1
end
let idd_ma = -idd * 1e3
let ocm_err_mv = 1e3 * ocm_peak
let ocm_swing_mv = 1e3 * (ocmhigh - ocmlow)
echo "idd_ma = $&idd_ma"
echo "ocm_err_mv = $&ocm_err_mv"
echo "ocm_swing_mv = $&ocm_swing_mv"
.endc
.end
