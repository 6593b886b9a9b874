* Summing-node current of each ladder leaf for 1 V differential in, against the
* (D + 1) / (256 runit) that its unit resistance gives, at every code of $codes. The
* deck names its leaves by unit value in $leaves, holds each leaf's summing nodes with
* vspR and vsnR, and drives the code lines vc0 to vc7 and vcb0 to vcb7 from vhigh.
.control
if $?leaves = 0 | $?codes = 0
  echo "Error: the deck sets no leaves or no codes"
  quit 1
end
let hi = @vhigh[dc]
set high = "$&hi"
set worst = 0

foreach d $codes

  * set the code
  foreach k 0 1 2 3 4 5 6 7
    let bit = floor($d/2^$k) - 2*floor($d/2^($k+1))
    if bit > 0.5
      alter vc$k dc = $high
      alter vcb$k dc = 0
    else
      alter vc$k dc = 0
      alter vcb$k dc = $high
    end
  end

  * every leaf at this code
  ac lin 1 1e3 1e3
  foreach r $leaves
    let ideal = ($d + 1)/(256*$r)
    let isum = real(i(vsp$r) - i(vsn$r))
    if isum <= 0
      echo "Error: no summing-node current through leaf $r at D = $d"
      quit 1
    end
    let err = 100*(isum/ideal - 1)
    echo "isum_err_{$r}_{$d}_pct = $&err"
    let last = $worst
    if abs(err) > abs(last)
      set worst = "$&err"
    end
  end

end

* the largest error of either sign
echo "isum_err_pct = $worst"
.endc
