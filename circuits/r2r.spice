.subckt r2r inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss params: runit=2500

* RESISTOR GEOMETRY
* Lengths come from the kit's res_high_po model (body sheet at 27 C plus a fixed head),
* so every runit lands on value at tt without a lookup table.
.param wres = 1.41                                $ kit width, 0.56% sigma per 2R leg
.param rsheet = {325*(1+0.514e-3*(27-30))}
.param rhead = {345.8312/(wres-0.001+0.1558)}
.param ronnom = {0.01032*runit}                   $ switch at tt, taken off each leg resistor
.param lser = {(runit-rhead)*(wres-0.001)/rsheet-0.247}
.param lleg = {(2*runit-ronnom-rhead)*(wres-0.001)/rsheet-0.247}

* SWITCH GEOMETRY
* Width scales as 1/runit so the on-resistance stays a fixed fraction of 2R in every instance.
* Each leg that is on hangs its switch's channel on the summing node, so the phase error of
* the integrator follows the bit pattern. Three quarters of the earlier width cut that
* spread at the 10 MHz codes for 0.5% more of 2R at ss_cold.
.param wsw = {3e5/runit}                          $ 120 um at 2.5k, 2.1% of 2R at ss_cold
.param nsw = {2*max(1,floor(wsw/20+0.5))}         $ fingers of about 10 um
.param wfin = {wsw/nsw}
* Drains, the smaller diffusion of an even finger count, face out and dump to keep their load down.
.param adrain = {floor((nsw+1)/2)*wfin*0.29}
.param asource = {floor((nsw+2)/2)*wfin*0.29}
.param pdrain = {2*floor((nsw+1)/2)*(wfin+0.29)}
.param psource = {2*floor((nsw+2)/2)*(wfin+0.29)}

* P HALF
* series R, full value
xrserp7 inp nodep6 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrserp6 nodep6 nodep5 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrserp5 nodep5 nodep4 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrserp4 nodep4 nodep3 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrserp3 nodep3 nodep2 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrserp2 nodep2 nodep1 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrserp1 nodep1 nodep0 vss sky130_fd_pr__res_high_po w={wres} l={lser}
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegp7 inp legp7 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp7 outp code7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp7 dump codeb7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp6 nodep6 legp6 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp6 outp code6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp6 dump codeb6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp5 nodep5 legp5 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp5 outp code5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp5 dump codeb5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp4 nodep4 legp4 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp4 outp code4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp4 dump codeb4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp3 nodep3 legp3 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp3 outp code3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp3 dump codeb3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp2 nodep2 legp2 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp2 outp code2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp2 dump codeb2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp1 nodep1 legp1 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp1 outp code1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp1 dump codeb1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegp0 nodep0 legp0 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutp0 outp code0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpp0 dump codeb0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
* termination
* The terminating leg lands on the summing node, so code D passes (D + 1) / 256 of the
* full scale and code 0 still gives the op-amp a DC path. No supply port reaches this cell,
* so its switch is a pair gated by code0 and codeb0, exactly one of them on at every code,
* which matches the series resistance of the other legs. At code 255 no leg reaches the
* dump, which then rests on the off switches and carries no signal.
xrtermp nodep0 termp vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmtermp1 outp code0 termp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmtermp2 outp codeb0 termp vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}

* N HALF
* series R, full value
xrsern7 inn noden6 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrsern6 noden6 noden5 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrsern5 noden5 noden4 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrsern4 noden4 noden3 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrsern3 noden3 noden2 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrsern2 noden2 noden1 vss sky130_fd_pr__res_high_po w={wres} l={lser}
xrsern1 noden1 noden0 vss sky130_fd_pr__res_high_po w={wres} l={lser}
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegn7 inn legn7 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn7 outn code7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn7 dump codeb7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn6 noden6 legn6 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn6 outn code6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn6 dump codeb6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn5 noden5 legn5 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn5 outn code5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn5 dump codeb5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn4 noden4 legn4 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn4 outn code4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn4 dump codeb4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn3 noden3 legn3 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn3 outn code3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn3 dump codeb3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn2 noden2 legn2 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn2 outn code2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn2 dump codeb2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn1 noden1 legn1 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn1 outn code1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn1 dump codeb1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xrlegn0 noden0 legn0 vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmoutn0 outn code0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmdumpn0 dump codeb0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
* termination
* The terminating leg lands on the summing node, so code D passes (D + 1) / 256 of the
* full scale and code 0 still gives the op-amp a DC path. No supply port reaches this cell,
* so its switch is a pair gated by code0 and codeb0, exactly one of them on at every code,
* which matches the series resistance of the other legs.
xrtermn noden0 termn vss sky130_fd_pr__res_high_po w={wres} l={lleg}
xmtermn1 outn code0 termn vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}
xmtermn2 outn codeb0 termn vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf={nsw} ad={adrain} as={asource} pd={pdrain} ps={psource}

.ends r2r
