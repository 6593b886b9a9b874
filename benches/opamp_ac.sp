Op-amp open-loop gain, CMFB loops, noise and supply current

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ven en 0 {vdd}
venb enb 0 0
vdrive drive 0 dc 0 ac 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5

* LOOP GAIN INTO 2 PF DIFFERENTIAL
* The inductors close a differential loop at DC only, with the input common mode held at
* vcm, and the capacitors carry the AC drive.
ibiasa vdd ibiasa 20u
xa inpa inna outpa outna vcm ibiasa en enb vdd 0 opamp
efba1 fba1 vcm outna outpa 0.5
efba2 fba2 vcm outpa outna 0.5
lfba1 fba1 inpa 1e9
lfba2 fba2 inna 1e9
cdrva1 inpa drivep 1
cdrva2 inna driven 1
cloada outpa outna 2p

* GAIN INTO 0.8 KOHM A SIDE AND 2 PF DIFFERENTIAL
ibiasb vdd ibiasb 20u
xb inpb innb outpb outnb vcm ibiasb en enb vdd 0 opamp
efbb1 fbb1 vcm outnb outpb 0.5
efbb2 fbb2 vcm outpb outnb 0.5
lfbb1 fbb1 inpb 1e9
lfbb2 fbb2 innb 1e9
cdrvb1 inpb drivep 1
cdrvb2 innb driven 1
rloadb1 outpb vcm 800
rloadb2 outnb vcm 800
cloadb outpb outnb 2p

* FIRST-STAGE CMFB, DRIVEN AT THE REPLICA
* The capacitor overrides xc.vrep at AC only, so the common mode of xc.d1p and xc.d1n
* over v(xc.vrep) is the closed-loop response H of that loop.
ibiasc vdd ibiasc 20u
xc inpc innc outpc outnc vcm ibiasc en enb vdd 0 opamp
efbc1 fbc1 vcm outnc outpc 0.5
efbc2 fbc2 vcm outpc outnc 0.5
lfbc1 fbc1 inpc 1e9
lfbc2 fbc2 innc 1e9
cgndc1 inpc 0 1
cgndc2 innc 0 1
cloadc outpc outnc 2p
vrepdrive repdrive 0 dc 0 ac 1
crepdrive xc.vrep repdrive 1

* OUTPUT CMFB, DRIVEN AT VCM
ibiasd vdd ibiasd 20u
vcmd vcmd 0 dc {vdd/2} ac 1
xd inpd innd outpd outnd vcmd ibiasd en enb vdd 0 opamp
efbd1 fbd1 vcmd outnd outpd 0.5
efbd2 fbd2 vcmd outpd outnd 0.5
lfbd1 fbd1 inpd 1e9
lfbd2 fbd2 innd 1e9
cgndd1 inpd 0 1
cgndd2 innd 0 1
cloadd outpd outnd 2p

* SUPPLY CURRENT AFTER THE ENABLE EDGE
* Unity-gain differential feedback with the input common mode at vcm, its own supply,
* and ibias arriving with en.
vsupplye vdde 0 {vdd}
vene ene 0 pwl(0 0 20n 0 21n {vdd})
venbe enbe 0 pwl(0 {vdd} 20n {vdd} 21n 0)
ibiase vdde ibiase pwl(0 0 20n 0 21n 20u)
efbe1 inpe vcm outne outpe 0.5
efbe2 inne vcm outpe outne 0.5
xe inpe inne outpe outne vcm ibiase ene enbe vdde 0 opamp
cloade outpe outne 2p


.control
set num_threads=1
let failed = 0

* DIFFERENTIAL LOOP AND LOADED GAIN
save v(inpa) v(inna) v(outpa) v(outna) v(inpb) v(innb) v(outpb) v(outnb)
save v(xc.d1p) v(xc.d1n) v(xc.vrep) v(outpd) v(outnd) v(vcmd)
ac dec 40 1 10g
let loop = (v(outpa) - v(outna)) / (v(inpa) - v(inna))
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let loaded = (v(outpb) - v(outnb)) / (v(inpb) - v(innb))
let loadeddb = db(loaded)
let loadedmag = mag(loaded)
let ugf = -1
let phugf = -1000
let a0_db = -1000
let a5m = -1
let a10m = -1
meas ac ugf when loopdb=0 fall=1
meas ac phugf find loopph at=ugf
meas ac a0_db find loadeddb at=10
meas ac a5m find loadedmag at=5e6
meas ac a10m find loadedmag at=10e6
if ugf < 0 | phugf < -900 | a0_db < -900 | a5m < 0 | a10m < 0
  echo "Error: differential loop or loaded gain measure failed"
  let failed = 1
end
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phugf

* CMFB LOOPS
* T = H / (1 - H) for each loop.
let hfirst = (v(xc.d1p) + v(xc.d1n)) / 2 / v(xc.vrep)
let tfirst = hfirst / (1 - hfirst)
let tfirstdb = db(tfirst)
let tfirstph = 180 / pi * cph(tfirst)
let hout = (v(outpd) + v(outnd)) / 2 / v(vcmd)
let tout = hout / (1 - hout)
let toutdb = db(tout)
let toutph = 180 / pi * cph(tout)
let ufirst = -1
let phfirst = -1000
let uout = -1
let phout = -1000
meas ac ufirst when tfirstdb=0 fall=1
meas ac phfirst find tfirstph at=ufirst
meas ac uout when toutdb=0 fall=1
meas ac phout find toutph at=uout
if ufirst < 0 | phfirst < -900 | uout < 0 | phout < -900
  echo "Error: CMFB loop measure failed"
  let failed = 1
end
let pm_first = 180 + phfirst
let pm_out = 180 + phout
let cmfb_pm_deg = pm_first
if pm_out < pm_first
  let cmfb_pm_deg = pm_out
end
let ufirst_mhz = ufirst / 1e6
let uout_mhz = uout / 1e6

* NOISE
delete all
noise v(outpa, outna) vdrive lin 2 1meg 2meg
setplot noise1
let vn1m = -1
if abs(frequency[0] - 1e6) < 1
  let vn1m = inoise_spectrum[0]
end
if vn1m <= 0
  echo "Error: noise measure failed"
  let failed = 1
end
let vn1m_nv = vn1m * 1e9

* SUPPLY CURRENT
* The open-loop copies stall the time step at the edge, so this run uses gear and a
* 1 TOhm shunt on every node.
delete all
save i(vsupplye)
option method=gear rshunt=1e12
tran 1n 1u
let idd = 1
meas tran idd avg i(vsupplye) from=0.8u to=1u
if idd >= 0
  echo "Error: supply current measure failed"
  let failed = 1
end
let idd_ma = -idd * 1e3

if failed = 0
  echo "ugf_mhz = $&ac1.ugf_mhz"
  echo "pm_deg = $&ac1.pm_deg"
  echo "cmfb_pm_deg = $&ac1.cmfb_pm_deg"
  echo "a0_db = $&ac1.a0_db"
  echo "a5m = $&ac1.a5m"
  echo "a10m = $&ac1.a10m"
  echo "vn1m_nv = $&noise1.vn1m_nv"
  echo "idd_ma = $&idd_ma"
  echo "Info: first-stage CMFB $&ac1.pm_first deg at $&ac1.ufirst_mhz MHz, output CMFB $&ac1.pm_out deg at $&ac1.uout_mhz MHz"
end
.endc
.end
