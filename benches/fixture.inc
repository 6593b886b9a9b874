* The deck drives node vdiff (differential EMF) and may set ten (enable edge).
.param code=-1                                    $ negative, so the decks search their code
.param ten=100n
vsupply vdd 0 dc {vdd}
vcodeset codeset 0 dc {code}

* OPERATING-POINT HINT
* The leapfrog has no DC feedback around integrators 2 to 4 but through the whole
* loop, so Newton needs every signal node started at common mode.
.nodeset v(xdut.op1)={vdd/2} v(xdut.on1)={vdd/2} v(xdut.op2)={vdd/2} v(xdut.on2)={vdd/2}
+ v(xdut.op3)={vdd/2} v(xdut.on3)={vdd/2} v(xdut.op4)={vdd/2} v(xdut.on4)={vdd/2}
+ v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sp1)={vdd/2} v(xdut.sn1)={vdd/2}
+ v(xdut.sp2)={vdd/2} v(xdut.sn2)={vdd/2} v(xdut.sp3)={vdd/2} v(xdut.sn3)={vdd/2}
+ v(xdut.sp4)={vdd/2} v(xdut.sn4)={vdd/2} v(xdut.sp5)={vdd/2} v(xdut.sn5)={vdd/2}
+ v(xdut.dumpin)={vdd/2} v(xdut.dumpd1)={vdd/2} v(xdut.dump21)={vdd/2} v(xdut.dump12)={vdd/2}
+ v(xdut.dump32)={vdd/2} v(xdut.dump23)={vdd/2} v(xdut.dump43)={vdd/2} v(xdut.dump34)={vdd/2}
+ v(xdut.dump54)={vdd/2} v(xdut.dump45)={vdd/2} v(xdut.dumpd5)={vdd/2}

* CODE PINS
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0
vcode7 code7 0 dc 0

* ENABLE
* DC level high for AC and noise runs; a transient starts in power-down.
ven enpin 0 dc {vdd} pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren enpin en 100

* SOURCE
vcmsrc cmsrc 0 dc {vdd/2}
esrcp srcp cmsrc vdiff 0 0.5
esrcn cmsrc srcn vdiff 0 0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* FILTER AND LOAD
xdut inp inn outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vcm vdd 0 chanfilter
rload outp outn 10k
cloadp outp 0 1p
cloadn outn 0 1p
