* LADDER
* Ideal sources, since this run reads the ladder's own conductances.
xladder inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 0 r2r_2500
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
voutp outp 0 dc {vdd/2}
voutn outn 0 dc {vdd/2}
vdump dump 0 dc {vdd/2}

* CODE 128
* The MSB leg and the terminating leg reach outp through equal switches, so the two
* switch drops add up to Ron times the current into outp.
vc7 code7 0 dc {vdd}
vcb7 codeb7 0 dc 0
vc6 code6 0 dc 0
vcb6 codeb6 0 dc {vdd}
vc5 code5 0 dc 0
vcb5 codeb5 0 dc {vdd}
vc4 code4 0 dc 0
vcb4 codeb4 0 dc {vdd}
vc3 code3 0 dc 0
vcb3 codeb3 0 dc {vdd}
vc2 code2 0 dc 0
vcb2 codeb2 0 dc {vdd}
vc1 code1 0 dc 0
vcb1 codeb1 0 dc {vdd}
vc0 code0 0 dc 0
vcb0 codeb0 0 dc {vdd}

* CAPACITOR
* C1 of the filter, driven at 1 MHz.
vcap cap 0 dc {vdd/2} ac 1
xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w=53.46 l=53.46

.control
set num_threads=1
save voutp#branch voutn#branch vinp#branch vcap#branch xladder.legp7 xladder.termp
ac lin 1 1e6 1e6
let transfer = real(i(voutp) - i(voutn))
let ladder_gtrans = transfer
let ladder_rin = 0.5 / real(-i(vinp))
let ladder_ron = real(v(xladder.legp7) + v(xladder.termp)) / real(i(voutp))
let cap_c1 = -imag(i(vcap)) / (2 * pi * 1e6)
echo "ladder_gtrans = $&ladder_gtrans"
echo "ladder_rin = $&ladder_rin"
echo "ladder_ron = $&ladder_ron"
echo "cap_c1 = $&cap_c1"

* SWITCH CAPACITANCE
* Summing-node susceptance at 10 MHz with the inputs held, at code 128 (two legs on) and
* code 127 (eight legs on), so the model can split the drains from the legs that are on.
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac lin 1 10e6 10e6
let ladder_bsum128 = imag(-i(voutp)) / 0.5
echo "ladder_bsum128 = $&ladder_bsum128"
let vsup = @vc7[dc]
alter @vc7[dc] = 0
alter @vcb7[dc] = $&vsup
let bitno = 0
while bitno < 7
  set bitname = "$&bitno"
  alter @vc$bitname[dc] = $&vsup
  alter @vcb$bitname[dc] = 0
  let bitno = bitno + 1
end
ac lin 1 10e6 10e6
let ladder_bsum127 = imag(-i(voutp)) / 0.5
echo "ladder_bsum127 = $&ladder_bsum127"
.endc
