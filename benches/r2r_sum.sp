drawn ladder leaves, summing-node current at mid-code and full scale for 1 V in

* LEAVES
* Ideal sources, since this bench reads the ladders' own conductances.
x1136 inp inn sp1136 sn1136 dump code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 0 r2r_1136
x2087 inp inn sp2087 sn2087 dump code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 0 r2r_2087
x2500 inp inn sp2500 sn2500 dump code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 0 r2r_2500
x2995 inp inn sp2995 sn2995 dump code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 0 r2r_2995

* INPUTS, SUMMING NODES AND DUMP
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
vsp1136 sp1136 0 dc {vdd/2}
vsn1136 sn1136 0 dc {vdd/2}
vsp2087 sp2087 0 dc {vdd/2}
vsn2087 sn2087 0 dc {vdd/2}
vsp2500 sp2500 0 dc {vdd/2}
vsn2500 sn2500 0 dc {vdd/2}
vsp2995 sp2995 0 dc {vdd/2}
vsn2995 sn2995 0 dc {vdd/2}
vdump dump 0 dc {vdd/2}

* CODE LINES
vhigh high 0 dc {vdd}
vc0 code0 0 dc 0
vc1 code1 0 dc 0
vc2 code2 0 dc 0
vc3 code3 0 dc 0
vc4 code4 0 dc 0
vc5 code5 0 dc 0
vc6 code6 0 dc 0
vc7 code7 0 dc 0
vcb0 codeb0 0 dc {vdd}
vcb1 codeb1 0 dc {vdd}
vcb2 codeb2 0 dc {vdd}
vcb3 codeb3 0 dc {vdd}
vcb4 codeb4 0 dc {vdd}
vcb5 codeb5 0 dc {vdd}
vcb6 codeb6 0 dc {vdd}
vcb7 codeb7 0 dc {vdd}

* Code 127 has the MSB leg off and every other leg on, 255 has every leg on.
.control
set num_threads=1
set leaves = ( 1136 2087 2500 2995 )
set codes = ( 127 255 )
.endc
.include benches/isum.inc

.end
