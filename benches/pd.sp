supply current in power-down
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
.param ten=1
vdiff vdiff 0 dc 0 ac 1

* The enable edge is placed after the end, so the whole run is in power-down.
* The 5 MHz code is set first, the code at which the filter is used.
.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.control
save vsupply#branch
tran 5n 3u 0 5n
let isupply = -i(vsupply)
let iavg = 1e9
meas tran iavg avg isupply from=2u to=3u
if iavg = 1e9
  echo "Error: power-down current not measured"
  quit 1
end
let idd_ua = iavg * 1e6
print idd_ua
.endc
.end
