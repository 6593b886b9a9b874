.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter
vdiff vdiff 0 dc 0 ac 1

.control
set num_threads=1

* CODE PINS
* The code comes from the model through .param code, after this fragment.
let rest = @vcodeset[dc]
let vsup = @vsupply[dc]
if rest < 0 | rest > 255
  echo "Error: code $&rest is outside 0 to 255"
  quit 1
end
let bitno = 0
while bitno < 8
  let level = vsup * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  set bitname = "$&bitno"
  alter @vcode$bitname[dc] = $&level
  let bitno = bitno + 1
end

* RESPONSE
* The sweep of the project's response fragment, written out whole for the model.
save outp outn
ac dec 200 1k 30meg
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata transistor_ac.txt vod
.endc
