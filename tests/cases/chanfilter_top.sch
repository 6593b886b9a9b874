v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -140 -140 -140 {lab=inp}
N -180 -120 -140 -120 {lab=inn}
N 140 -140 180 -140 {lab=outp}
N 140 -120 180 -120 {lab=outn}
N -180 -80 -140 -80 {lab=en}
N -180 -40 -140 -40 {lab=code0}
N -180 -20 -140 -20 {lab=code1}
N -180 0 -140 0 {lab=code2}
N -180 20 -140 20 {lab=code3}
N -180 40 -140 40 {lab=code4}
N -180 60 -140 60 {lab=code5}
N -180 80 -140 80 {lab=code6}
N -180 100 -140 100 {lab=code7}
N 140 -40 180 -40 {lab=vcm}
N 0 -220 0 -180 {lab=vdd}
N 0 180 0 220 {lab=vss}
C {chanfilter.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -180 -140 0 0 {name=p1 lab=inp}
C {ipin.sym} -180 -120 0 0 {name=p2 lab=inn}
C {opin.sym} 180 -140 0 0 {name=p3 lab=outp}
C {opin.sym} 180 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} -180 -80 0 0 {name=p5 lab=en}
C {ipin.sym} -180 -40 0 0 {name=p6 lab=code0}
C {ipin.sym} -180 -20 0 0 {name=p7 lab=code1}
C {ipin.sym} -180 0 0 0 {name=p8 lab=code2}
C {ipin.sym} -180 20 0 0 {name=p9 lab=code3}
C {ipin.sym} -180 40 0 0 {name=p10 lab=code4}
C {ipin.sym} -180 60 0 0 {name=p11 lab=code5}
C {ipin.sym} -180 80 0 0 {name=p12 lab=code6}
C {ipin.sym} -180 100 0 0 {name=p13 lab=code7}
C {opin.sym} 180 -40 0 0 {name=p14 lab=vcm}
C {iopin.sym} 0 -220 3 0 {name=p15 lab=vdd}
C {iopin.sym} 0 220 1 0 {name=p16 lab=vss}
