op-amp inverting stage: loop margin by probe, step ringing, supply current and output common mode

* SUPPLY, REFERENCE AND BIAS
* The bias block stays on its own supply, so the measured current is the op-amp's alone.
vsupply vdd 0 dc {vdd}
vcmref vcm 0 dc {vdd/2}
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias en enb ibe ibx1 ibx2 ibx3 ibx4 ready vdd 0 bias
xdx1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx2 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INVERTING STAGE
* Woken at 20 ns, with the 2.5 kOhm of a ladder port around it. The enable sources are
* high at DC, so the probe's AC runs see the stage on and the transient starts it off.
vsupplye vdde 0 dc {vdd}
vene ene 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
venbe enbe 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xe spe sne opa ona vcm ibe ene enbe vdde 0 opamp
rine1 inen sne 2.5k
rine2 inep spe 2.5k
rfbe1 ope sne 2.5k
rfbe2 one spe 2.5k
cloade ope one 2p

* LOOP PROBE
* Tian's probe at the op-amp outputs: each voltage source runs from the op-amp side to
* the stage, and each current source injects on the op-amp side.
vprbp opa ope dc 0 ac 0
vprbn ona one dc 0 ac 0
iprbp 0 opa dc 0 ac 0
iprbn 0 ona dc 0 ac 0

* INPUT STEP
* 10 mV differential at 1.5 us, once the stage has woken.
vstep step 0 dc 0 pwl(0 0 1.5u 0 1.501u 10m)
estepp inep vcm step 0 0.5
estepn inen vcm step 0 -0.5

.control
set num_threads=1

* DIFFERENTIAL LOOP
* Voltage injection, then current injection, each with its probe current and the
* op-amp-side voltage, p minus n. benches/stage_margin.py reads the two files.
set wr_singlescale
set wr_vecnames
save opa ona i(vprbp) i(vprbn)
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = -0.5
ac dec 20 100k 10g
let probe_i = i(vprbp) - i(vprbn)
let probe_v = v(opa) - v(ona)
wrdata stage_dm_v.txt probe_i probe_v
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = -0.5
ac dec 20 100k 10g
let probe_i = i(vprbp) - i(vprbn)
let probe_v = v(opa) - v(ona)
wrdata stage_dm_i.txt probe_i probe_v
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0

* ENABLE EDGE AND STEP
* The output common mode is read over 1 to 3 us, not at one instant. Steps of 0.5 ns
* give twenty points a period at 100 MHz, where this stage has rung.
save i(vsupplye) v(ope) v(one)
option method=gear
tran 0.5n 3u 0 0.5n
let idd = 1
meas tran idd avg i(vsupplye) from=1u to=1.2u
if idd >= 0
  echo "Error: supply current not measured"
  quit 1
end
let vocm = (v(ope) + v(one)) / 2 - @vcmref[dc]
let ocm1 = vocm
let ocm2 = vocm
let ocm3 = vocm
let ocm4 = vocm
let ocm5 = vocm
let tfrom = 1e-6
let tto = 3e-6
.endc
.include benches/ocmpeak.inc
.control
let ocmhigh = 1e9
let ocmlow = 1e9
meas tran ocmhigh max vocm from=1u to=3u
meas tran ocmlow min vocm from=1u to=3u
if ocmhigh = 1e9 | ocmlow = 1e9
  echo "Error: common-mode swing not measured"
  quit 1
end
let rstep = v(ope) - v(one)
let tstep = 1.5e-6
let tring = 2.5e-6
let tend = 3e-6
.endc
.include benches/ringing.inc
.control
let ring_mv = 1e3 * ring_pp
let step_mv = 1e3 * step_size
let idd_ma = -idd * 1e3
let ocm_err_mv = 1e3 * ocm_peak
let ocm_swing_mv = 1e3 * (ocmhigh - ocmlow)
echo "idd_ma = $&idd_ma"
echo "ocm_err_mv = $&ocm_err_mv"
echo "ocm_swing_mv = $&ocm_swing_mv"
echo "step_mv = $&step_mv"
echo "ring_mv = $&ring_mv"
.endc
.end
