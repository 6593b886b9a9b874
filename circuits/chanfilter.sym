v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path opamp.spice]
.include [abs_sym_path bias.spice]
.include [abs_sym_path r2r.spice]
.include [abs_sym_path chanfilter.spice])"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inp dir=in}
L 4 -140 -140 -120 -140 {}
T {inp} -115 -144 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inn dir=in}
L 4 -140 -120 -120 -120 {}
T {inn} -115 -124 0 0 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=outp dir=out}
L 4 120 -140 140 -140 {}
T {outp} 115 -144 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=outn dir=out}
L 4 120 -120 140 -120 {}
T {outn} 115 -124 0 1 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=en dir=in}
L 4 -140 -80 -120 -80 {}
T {en} -115 -84 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=code0 dir=in}
L 4 -140 -40 -120 -40 {}
T {code0} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code1 dir=in}
L 4 -140 -20 -120 -20 {}
T {code1} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=code2 dir=in}
L 4 -140 0 -120 0 {}
T {code2} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=code3 dir=in}
L 4 -140 20 -120 20 {}
T {code3} -115 16 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=code4 dir=in}
L 4 -140 40 -120 40 {}
T {code4} -115 36 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=code5 dir=in}
L 4 -140 60 -120 60 {}
T {code5} -115 56 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=code6 dir=in}
L 4 -140 80 -120 80 {}
T {code6} -115 76 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=code7 dir=in}
L 4 -140 100 -120 100 {}
T {code7} -115 96 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=vcm dir=out}
L 4 120 -40 140 -40 {}
T {vcm} 115 -44 0 1 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 0 -156 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {vss} 0 144 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {codes 0 to 199; change only while en is low} 0 14 0 0 0.15 0.15 {hcenter=true}
T {@name} 125 -180 0 0 0.2 0.2 {}
