op-amp loop gain, loaded gain, CMFB margins and noise

* SUPPLY, REFERENCES AND BIAS
* Every copy takes its ibias from the project's bias block, so the corners show the
* constant-gm tracking of the UGF.
vsupply vdd 0 dc {vdd}
vcmref vcm 0 dc {vdd/2}
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias1 en enb iba ibb ibc ibk ibd ready1 vdd 0 bias
xbias2 en enb ibx1 ibk2 ibx2 ibx3 ibx4 ready2 vdd 0 bias
xdx1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx2 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdrive drive 0 dc 0 ac 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5

* LOOP GAIN INTO 2 PF DIFFERENTIAL
* The 1 MOhm resistors close the differential loop below 1 Hz only, with the input common
* mode at vcm, and the 1 uF capacitors carry the AC drive.
xa inpa inna outpa outna vcm iba en enb vdd 0 opamp
efba1 fba1 vcm outna outpa 0.5
efba2 fba2 vcm outpa outna 0.5
rfba1 fba1 inpa 1meg
rfba2 fba2 inna 1meg
cdrva1 inpa drivep 1u
cdrva2 inna driven 1u
cloada outpa outna 2p

* GAIN INTO 0.8 KOHM A SIDE AND 2 PF DIFFERENTIAL
xb inpb innb outpb outnb vcm ibb en enb vdd 0 opamp
efbb1 fbb1 vcm outnb outpb 0.5
efbb2 fbb2 vcm outpb outnb 0.5
rfbb1 fbb1 inpb 1meg
rfbb2 fbb2 innb 1meg
cdrvb1 inpb drivep 1u
cdrvb2 innb driven 1u
rloadb1 outpb vcm 800
rloadb2 outnb vcm 800
cloadb outpb outnb 2p

* FIRST-STAGE COMMON-MODE LOOP
* Common-mode current into d1p and d1n: copy c is closed, copy k has the load gates
* held at AC ground, which breaks the loop there. T = Zopen / Zclosed - 1.
xc inpc innc outpc outnc vcm ibc en enb vdd 0 opamp
efbc1 fbc1 vcm outnc outpc 0.5
efbc2 fbc2 vcm outpc outnc 0.5
rfbc1 fbc1 inpc 1meg
rfbc2 fbc2 innc 1meg
cgndc1 inpc vcm 1u
cgndc2 innc vcm 1u
cloadc outpc outnc 2p
iinjc1 0 xc.d1p dc 0 ac 0.5
iinjc2 0 xc.d1n dc 0 ac 0.5
xk inpk innk outpk outnk vcm ibk en enb vdd 0 opamp
efbk1 fbk1 vcm outnk outpk 0.5
efbk2 fbk2 vcm outpk outnk 0.5
rfbk1 fbk1 inpk 1meg
rfbk2 fbk2 innk 1meg
cgndk1 inpk vcm 1u
cgndk2 innk vcm 1u
cloadk outpk outnk 2p
iinjk1 0 xk.d1p dc 0 ac 0.5
iinjk2 0 xk.d1n dc 0 ac 0.5
cbreakk xk.pl 0 1u

* OUTPUT CMFB LOOP
* Common-mode current into the outputs: copy g is closed, copy h has its sense node held
* at AC ground, which breaks the loop there. T = Zopen / Zclosed - 1.
xg inpg inng outpg outng vcm ibd en enb vdd 0 opamp
efbg1 fbg1 vcm outng outpg 0.5
efbg2 fbg2 vcm outpg outng 0.5
rfbg1 fbg1 inpg 1meg
rfbg2 fbg2 inng 1meg
cgndg1 inpg vcm 1u
cgndg2 inng vcm 1u
cloadg outpg outng 2p
iinjg1 0 outpg dc 0 ac 0.5
iinjg2 0 outng dc 0 ac 0.5
xh inph innh outph outnh vcm ibk2 en enb vdd 0 opamp
efbh1 fbh1 vcm outnh outph 0.5
efbh2 fbh2 vcm outph outnh 0.5
rfbh1 fbh1 inph 1meg
rfbh2 fbh2 innh 1meg
cgndh1 inph vcm 1u
cgndh2 innh vcm 1u
cloadh outph outnh 2p
iinjh1 0 outph dc 0 ac 0.5
iinjh2 0 outnh dc 0 ac 0.5
cbreakh xh.vsense 0 1u

.control
set num_threads=1
let failed = 0

* INPUT PAIR HEADROOM
* Node voltages only, so the figure holds on the extracted op-amp.
op
let vdspair = v(xb.f1p) - v(xb.tail)
if v(xb.f1n) < v(xb.f1p)
  let vdspair = v(xb.f1n) - v(xb.tail)
end
set pairvds = "$&vdspair"

* DIFFERENTIAL LOOP AND LOADED GAIN
save v(inpa) v(inna) v(outpa) v(outna) v(inpb) v(innb) v(outpb) v(outnb)
save v(xc.d1p) v(xc.d1n) v(xk.d1p) v(xk.d1n) v(outpg) v(outng) v(outph) v(outnh)
ac dec 40 1 10g
let loop = (v(outpa) - v(outna)) / (v(inpa) - v(inna))
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let loaded = (v(outpb) - v(outnb)) / (v(inpb) - v(innb))
let loadeddb = db(loaded)
let loadedmag = mag(loaded)
let ugf = -1
let phugf = -1000
let gain0 = -1000
let gain5m = -1
let gain10m = -1
meas ac ugf when loopdb=0 fall=1
meas ac phugf find loopph at=ugf
meas ac gain0 find loadeddb at=10
meas ac gain5m find loadedmag at=5e6
meas ac gain10m find loadedmag at=10e6
if ugf < 0 | phugf < -900 | gain0 < -900 | gain5m < 0 | gain10m < 0
  echo "Error: differential loop or loaded gain measure failed"
  let failed = 1
end
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phugf
let a0_db = gain0
let a5m = gain5m
let a10m = gain10m

* FIRST-STAGE COMMON-MODE LOOP
let zclosed = (v(xc.d1p) + v(xc.d1n)) / 2
let zopen = (v(xk.d1p) + v(xk.d1n)) / 2
.endc
.include benches/loopz.inc
.control
if loop_pm_deg < 0
  echo "Error: first-stage common-mode loop not measured"
  let failed = 1
end
let pm_first = loop_pm_deg
set pmfirst = "$&pm_first"

* OUTPUT CMFB LOOP
let zclosed = (v(outpg) + v(outng)) / 2
let zopen = (v(outph) + v(outnh)) / 2
.endc
.include benches/loopz.inc
.control
if loop_pm_deg < 0
  echo "Error: output common-mode loop not measured"
  let failed = 1
end
let pm_out = loop_pm_deg
let cmfb_gain = loop_gain
let cmfb2_ugf_mhz = loop_ugf / 1e6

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

let pair_vds_mv = 1e3 * $pairvds
let cmfb_pm_deg = $pmfirst
if ac1.pm_out < cmfb_pm_deg
  let cmfb_pm_deg = ac1.pm_out
end

if failed = 0
  echo "ugf_mhz = $&ac1.ugf_mhz"
  echo "pm_deg = $&ac1.pm_deg"
  echo "cmfb_pm_deg = $&cmfb_pm_deg"
  echo "cmfb1_pm_deg = $pmfirst"
  echo "cmfb2_pm_deg = $&ac1.pm_out"
  echo "cmfb_gain = $&ac1.cmfb_gain"
  echo "cmfb2_ugf_mhz = $&ac1.cmfb2_ugf_mhz"
  echo "pair_vds_mv = $&pair_vds_mv"
  echo "a0_db = $&ac1.a0_db"
  echo "a5m = $&ac1.a5m"
  echo "a10m = $&ac1.a10m"
  echo "vn1m_nv = $&noise1.vn1m_nv"
end
.endc
.end
