supply power with the filter enabled
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
vdiff vdiff 0 dc 0 ac 1

* Current is read 2 us after the enable edge at 100 ns, with the input at rest.
* The 5 MHz code is set first, the code at which the filter is used.
.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.control
save vsupply#branch outp outn vcm
tran 5n 3u 0 5n
let psupply = -i(vsupply) * @vsupply[dc]
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let pavg = 1e9
let ocmend = 1e9
meas tran pavg avg psupply from=2u to=3u
meas tran ocmend find vocm at=3u
if pavg = 1e9 | ocmend = 1e9
  echo "Error: supply power not measured"
  quit 1
end

* A filter latched at a wrong common mode draws less, so it must not pass here.
if abs(ocmend) > 0.05
  echo "Error: output common mode $&ocmend V off vcm after wake-up"
  quit 1
end
let pdd_mw = pavg * 1e3
print pdd_mw
.endc
.end
