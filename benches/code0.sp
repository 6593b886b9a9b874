output common mode after wake-up at code 0
.include circuits/chanfilter.spice
.include benches/fixture.inc
.options klu $ twice as fast on the extracted filter; noise.sp keeps the default, since KLU breaks .noise
vdiff vdiff 0 dc 0 ac 1

* The code pins stay at 0 from the fixture, the reset value of a code register.
* Code 0 runs the filter at about 52 kHz, so the differential output has not settled
* at the end. Only the common modes are read, and they settle in tens of ns.
.control
set num_threads=1
save outp outn vcm xdut.op1 xdut.on1 xdut.op2 xdut.on2 xdut.op3 xdut.on3 xdut.op4 xdut.on4
save xdut.sp1 xdut.sn1 xdut.sp2 xdut.sn2 xdut.sp3 xdut.sn3 xdut.sp4 xdut.sn4 xdut.sp5 xdut.sn5
tran 2n 3u 0 2n

* OUTPUT COMMON MODE
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let ocmend = 1e9
meas tran ocmend find vocm at=3u
if ocmend = 1e9
  echo "Error: output common mode not measured"
  quit 1
end

* INNER COMMON MODES
* The worst of the four inner outputs and the five summing nodes, so that no
* integrator can sit latched behind a filter output that looks right.
let nodecm_mv = 0
foreach k 1 2 3 4
  let cmnode = (v(xdut.op$k) + v(xdut.on$k)) / 2 - v(vcm)
  let cmend = 1e9
  meas tran cmend find cmnode at=3u
  if cmend = 1e9
    echo "Error: common mode of integrator $k not measured"
    quit 1
  end
  if 1000 * abs(cmend) > nodecm_mv
    let nodecm_mv = 1000 * abs(cmend)
  end
end
foreach k 1 2 3 4 5
  let cmnode = (v(xdut.sp$k) + v(xdut.sn$k)) / 2 - v(vcm)
  let cmend = 1e9
  meas tran cmend find cmnode at=3u
  if cmend = 1e9
    echo "Error: common mode of integrator $k not measured"
    quit 1
  end
  if 1000 * abs(cmend) > nodecm_mv
    let nodecm_mv = 1000 * abs(cmend)
  end
end

* FIGURES
let ocm_err_mv = 1000 * abs(ocmend)
print ocm_err_mv nodecm_mv
.endc
.end
