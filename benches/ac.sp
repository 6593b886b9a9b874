filter response at the 5 MHz code
.include circuits/chanfilter.spice
.include benches/fixture.inc
vdiff vdiff 0 dc 0 ac 1

.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.include benches/response.inc
.control
let code = best
print code fc_mhz gain1m_db ripple_db rej2fc_db
.endc
.end
