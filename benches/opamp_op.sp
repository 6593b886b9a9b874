op-amp operating point of every device, loaded with 0.8 kOhm a side

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 dc {vdd}
vcmref vcm 0 dc {vdd/2}
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias en enb iba ibx1 ibx2 ibx3 ibx4 ready vdd 0 bias
xdx1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx2 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DEVICE UNDER TEST
* The same loaded stage as the DC-gain copy of opamp_ac.
xa inp inn outp outn vcm iba en enb vdd 0 opamp
efb1 fb1 vcm outn outp 0.5
efb2 fb2 vcm outp outn 0.5
rfb1 fb1 inp 1meg
rfb2 fb2 inn 1meg
rload1 outp vcm 800
rload2 outn vcm 800
cload outp outn 2p

.control
set num_threads=1
op

* DEVICE TABLE
* One line a device: name, drain current, gm, Vds and Vdsat, as the kit's model reports them.
* A failed read leaves 1e99, which the table generator rejects.
let count = 0
foreach device
+ xmbias.msky130_fd_pr__nfet_01v8
+ xmtail.msky130_fd_pr__nfet_01v8
+ xmin1.msky130_fd_pr__nfet_01v8_lvt
+ xmin2.msky130_fd_pr__nfet_01v8_lvt
+ xmfold1.msky130_fd_pr__pfet_01v8
+ xmfold2.msky130_fd_pr__pfet_01v8
+ xmpc1.msky130_fd_pr__pfet_01v8_lvt
+ xmpc2.msky130_fd_pr__pfet_01v8_lvt
+ xmsink1.msky130_fd_pr__nfet_01v8
+ xmsink2.msky130_fd_pr__nfet_01v8
+ xmcs1.msky130_fd_pr__pfet_01v8
+ xmcs2.msky130_fd_pr__pfet_01v8
+ xmff1.msky130_fd_pr__nfet_01v8_lvt
+ xmff2.msky130_fd_pr__nfet_01v8_lvt
+ xmrep1.msky130_fd_pr__pfet_01v8
+ xmrep2.msky130_fd_pr__pfet_01v8
+ xmrepc1.msky130_fd_pr__nfet_01v8_lvt
+ xmrepc2.msky130_fd_pr__nfet_01v8_lvt
+ xmrepd.msky130_fd_pr__nfet_01v8
+ xmtailff.msky130_fd_pr__nfet_01v8
+ xmcm2tail.msky130_fd_pr__nfet_01v8
+ xmcm2a.msky130_fd_pr__nfet_01v8_lvt
+ xmcm2b.msky130_fd_pr__nfet_01v8_lvt
+ xmcm2mir.msky130_fd_pr__pfet_01v8
+ xmcm2dump.msky130_fd_pr__pfet_01v8
+ xmcm2out.msky130_fd_pr__pfet_01v8
+ xmrepstart.msky130_fd_pr__pfet_01v8
+ xmrepstop.msky130_fd_pr__nfet_01v8_lvt
+ xmoffn1.msky130_fd_pr__nfet_01v8
+ xmoffn3.msky130_fd_pr__nfet_01v8
+ xmoffn2.msky130_fd_pr__nfet_01v8
+ xmoffp2.msky130_fd_pr__pfet_01v8
+ xmoffp3.msky130_fd_pr__pfet_01v8
+ xmoffp4.msky130_fd_pr__pfet_01v8
+ xmoffp5.msky130_fd_pr__pfet_01v8
  let opid = 1e99
  let opgm = 1e99
  let opvds = 1e99
  let opvdsat = 1e99
  let opid = @m.xa.{$device}[id]
  let opgm = @m.xa.{$device}[gm]
  let opvds = @m.xa.{$device}[vds]
  let opvdsat = @m.xa.{$device}[vdsat]
  echo "opdevice $device $&opid $&opgm $&opvds $&opvdsat"
  let count = count + 1
end
echo "devices = $&count"
.endc
.end
