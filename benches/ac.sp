filter response at the 5 MHz code and at the 10 MHz code
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
vdiff vdiff 0 dc 0 ac 1

.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.control

* OUTPUT OFFSET AND COMMON MODE
* Untrimmed, from the operating point at the code just found with the input at rest.
save outp outn vcm
op
let vodc = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
if abs(vodc) > 0.5
  echo "Error: output offset of $&vodc V, the filter is not in its linear range"
  quit 1
end
set offset = "$&vodc"
set ocmdc = "$&vocm"
setplot const
let vos_out_mv = 1000 * $offset
let ocm_err_mv = 1000 * abs($ocmdc)
.endc
.include benches/response.inc
.control
let code = best
print code fc_mhz gain1m_db ripple_db rej2fc_db vos_out_mv ocm_err_mv
.endc

* RESPONSE AT THE 10 MHZ CODE
.include benches/seed10.inc
.include benches/search.inc
.include benches/response.inc
.control
let code10 = best
let fc10_mhz = fc_mhz
let gain1m10_db = gain1m_db
let ripple10_db = ripple_db
let rej2fc10_db = rej2fc_db
print code10 fc10_mhz gain1m10_db ripple10_db rej2fc10_db
.endc
.end
