filter response at the 5 MHz code
.include circuits/chanfilter.spice
.include benches/fixture.inc
vdiff vdiff 0 dc 0 ac 1

.control
set num_threads=1
let target = 5e6
.endc
.include benches/search.inc
.control

* OUTPUT OFFSET
* Untrimmed, from the operating point at the code just found with the input at rest.
save outp outn
op
let vodc = v(outp) - v(outn)
if abs(vodc) > 0.5
  echo "Error: output offset of $&vodc V, the filter is not in its linear range"
  quit 1
end
set offset = "$&vodc"
setplot const
let vos_out_mv = 1000 * $offset
.endc
.include benches/response.inc
.control
let code = best
print code fc_mhz gain1m_db ripple_db rej2fc_db vos_out_mv
.endc
.end
