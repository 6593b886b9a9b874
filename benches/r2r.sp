r2r ladder transfer, input resistance, summing-node conductance and switch resistance

* DEVICE UNDER TEST
xdut inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 0 r2r_2500

* INPUTS
* Ideal sources are used because this bench reads the ladder's own conductances.
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180

* SUMMING NODES AND DUMP
voutp outp 0 dc {vdd/2} ac 0
voutn outn 0 dc {vdd/2} ac 0
vdump dump 0 dc {vdd/2} ac 0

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

.control
set num_threads=1
set runit = 2500
save high voutp#branch voutn#branch vinp#branch xdut.legp7 xdut.termp
op
let level = v(high)
set hi = "$&level"

foreach d 0 1 63 64 71 72 127 128 255

  * set the code
  foreach k 0 1 2 3 4 5 6 7
    let bit = floor($d/2^$k) - 2*floor($d/2^($k+1))
    if bit > 0.5
      alter vc$k dc = $hi
      alter vcb$k dc = 0
    else
      alter vc$k dc = 0
      alter vcb$k dc = $hi
    end
  end

  * transfer and input resistance
  * The input current halves at every node, and the terminating leg takes the same
  * share as leg 0, so code D passes (D + 1) / 256 of it to the summing node.
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @voutp[acmag] = 0
  ac lin 1 1e3 1e3
  let ideal = ($d + 1)/(256*$runit)
  let gtrans = real(i(voutp) - i(voutn))
  let iin = -real(i(vinp))
  if gtrans <= 0 | iin <= 0
    echo "Error: no signal through the ladder at D = $d"
    quit 1
  end
  let gerr = 100*(gtrans/ideal - 1)
  let rin = 0.5/iin/1e3
  echo "gerr_{$d}_pct = $&gerr"
  echo "rin_{$d}_kohm = $&rin"

  * on-resistance of the MSB switch
  * At D = 128 the MSB leg and the terminating leg share outp through equal switches,
  * so the two switch drops add up to Ron times the current into outp.
  if $d = 128
    let ron = real(v(xdut.legp7) + v(xdut.termp))/real(i(voutp))
    let ron_pct = 100*ron/(2*$runit)
    if ron <= 0
      echo "Error: switch resistance not positive"
      quit 1
    end
    print ron_pct
  end

  * conductance and capacitance seen from outp
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @voutp[acmag] = 1
  ac lin 1 1e3 1e3
  let ideal = ($d + 1)/(256*$runit)
  let gsum = -real(i(voutp))
  if gsum <= 0
    echo "Error: no conductance at outp at D = $d"
    quit 1
  end
  let gsum_ratio = gsum/ideal
  echo "gsum_ratio_{$d} = $&gsum_ratio"
  if $d = 72
    ac lin 1 1e6 1e6
    let cout_ff = -imag(i(voutp))/(2*pi*1e6)*1e15
    if cout_ff <= 0
      echo "Error: capacitance at outp not positive"
      quit 1
    end
    print cout_ff
  end

end
.endc

.end
