supply power with the filter enabled
.include circuits/chanfilter.spice
.include benches/fixture.inc
vdiff vdiff 0 dc 0

* Current is read 2 us after the enable edge at 100 ns, with the input at rest.
.control
set num_threads=1
save vsupply#branch
tran 5n 3u 0 5n
let psupply = -i(vsupply) * @vsupply[dc]
let pavg = 1e9
meas tran pavg avg psupply from=2u to=3u
if pavg = 1e9
  echo "Error: supply power not measured"
  quit 1
end
let pdd_mw = pavg * 1e3
print pdd_mw
.endc
.end
