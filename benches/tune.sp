code search for 5 and 10 MHz
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
.param map=0
.param bw=0
vmapset mapset 0 dc {map}
vbwset bwset 0 dc {bw}
vdiff vdiff 0 dc 0 ac 1

* bw (MHz) replaces the 5 MHz target, for make tune BW=N.
.control
set num_threads=1
let bandwidth = @vbwset[dc]
let target = 5e6
if bandwidth > 0
  let target = bandwidth * 1e6
end
.endc
.include benches/search.inc
.control
if bandwidth > 0
  let code_bw = best
  let err_bw_pct = abs(besterr)
  let fc_bw_mhz = bestfc / 1e6
  print code_bw err_bw_pct fc_bw_mhz
  quit 0
end
let code5 = best
let err5_pct = abs(besterr)
let fc5_mhz = bestfc / 1e6
let target = 10e6

* The code map (map=1) prints every code from 16 up after the second search.
let mapping = @vmapset[dc]
if mapping > 0
  set search_map
end
.endc
.include benches/search.inc
.control
let code10 = best
let err10_pct = abs(besterr)
let fc10_mhz = bestfc / 1e6
print code5 err5_pct fc5_mhz code10 err10_pct fc10_mhz
.endc

* RESPONSE AT THE 10 MHZ CODE
* The search left the 10 MHz code on the pins, so the rows of that mode need no search of their own.
.include benches/response.inc
.control
let ripple10_db = ripple_db
let gain1m10_db = gain1m_db
let rej2fc10_db = rej2fc_db
print ripple10_db gain1m10_db rej2fc10_db
.endc
.end
