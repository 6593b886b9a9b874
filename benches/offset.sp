op-amp input offset in an inverting stage of gain -1

* SUPPLY, REFERENCE AND BIAS
vsupply vdd 0 dc {vdd}
vcmref vcm 0 dc {vdd/2}
ven en 0 pwl(0 0 20n 0 21n {vdd})
venb enb 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xbias en enb ib1 ib2 ib3 ib4 ib5 ready vdd 0 bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DEVICE UNDER TEST
* The output is twice the input offset. Direct unity-gain feedback is not used, because
* there the input common mode follows the output and the common-mode loop wanders.
* The 2.5 kOhm network matches a ladder port, because 10 kOhm with the input pair
* capacitance puts a pole near 50 MHz in the feedback path.
xdut sp sn outp outn vcm ib1 en enb vdd 0 opamp
rinp vcm sn 2.5k
rinn vcm sp 2.5k
rfbp outp sn 2.5k
rfbn outn sp 2.5k
cload outp outn 2p

.control
set num_threads=1
save v(outp) v(outn)
option method=gear
tran 1n 1.5u
let vdiff = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vos = 1e9
let ocm = 1e9
meas tran vos find vdiff at=1.5u
meas tran ocm find vocm at=1.5u
if abs(vos) > 1e6 | abs(ocm) > 1e6
  echo "Error: offset measure failed"
  quit 1
end
if abs(ocm - @vcmref[dc]) > 0.05
  echo "Error: output common mode not settled at vcm"
  quit 1
end
let vos_mv = vos / 2 * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
