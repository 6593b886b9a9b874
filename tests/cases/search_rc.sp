cutoff search on a first-order RC whose conductance is (code + 1) / 256 mS, as the R-2R ladder gives
.param code=-1
.param gunit={1e-3/256}
vsupply vdd 0 dc 1.8
vcodeset codeset 0 dc {code}
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0
vcode7 code7 0 dc 0
* DIFFERENTIAL DRIVE
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
* CODE-WEIGHTED CONDUCTANCE
bdecode weight 0 v = 1 + v(code0)/1.8 + 2*v(code1)/1.8 + 4*v(code2)/1.8 + 8*v(code3)/1.8 + 16*v(code4)/1.8 + 32*v(code5)/1.8 + 64*v(code6)/1.8 + 128*v(code7)/1.8
bgp inp outp i = v(inp, outp) * {gunit} * v(weight)
bgn inn outn i = v(inn, outn) * {gunit} * v(weight)
cp outp 0 {1e-3/256/(2*3.14159265358979*100e3)}
cn outn 0 {1e-3/256/(2*3.14159265358979*100e3)}
.control
set num_threads=1
let target = 5e6
.endc
.include ../../benches/search.inc
.control
echo "best = $&best"
echo "besterr = $&besterr"
echo "bestfc = $&bestfc"
.endc
.end
