* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 dc {vdd}
vcmref vcm 0 dc {vdd/2}
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias en enb ibone ibtwo ibx3 ibx4 ibx5 ready vdd 0 bias
xdx3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdx5 ibx5 ibx5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdrive drive 0 dc 0 ac 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5

* TWO LOADS
* 0.8 and 1.6 kOhm a side, each with 2 pF differential. The 1 MOhm resistors close the
* loop below 1 Hz only, so the DC operating point and the offset come from unity feedback.
* A zero-volt source at each input pin reads the input current.
vsenseonep inpone pinpone dc 0
vsenseonen innone pinnone dc 0
xone pinpone pinnone outpone outnone vcm ibone en enb vdd 0 opamp
efbone1 fbone1 vcm outnone outpone 0.5
efbone2 fbone2 vcm outpone outnone 0.5
rfbone1 fbone1 inpone 1meg
rfbone2 fbone2 innone 1meg
cdrvone1 inpone drivep 1u
cdrvone2 innone driven 1u
rloadone1 outpone vcm 800
rloadone2 outnone vcm 800
cloadone outpone outnone 2p

vsensetwop inptwo pinptwo dc 0
vsensetwon inntwo pinntwo dc 0
xtwo pinptwo pinntwo outptwo outntwo vcm ibtwo en enb vdd 0 opamp
efbtwo1 fbtwo1 vcm outntwo outptwo 0.5
efbtwo2 fbtwo2 vcm outptwo outntwo 0.5
rfbtwo1 fbtwo1 inptwo 1meg
rfbtwo2 fbtwo2 inntwo 1meg
cdrvtwo1 inptwo drivep 1u
cdrvtwo2 inntwo driven 1u
rloadtwo1 outptwo vcm 1.6k
rloadtwo2 outntwo vcm 1.6k
cloadtwo outptwo outntwo 2p

.control
set num_threads=1

* OFFSET
* Unity feedback at DC, so the output differential is the input offset.
op
let vos = v(outpone) - v(outnone)
echo "opamp_vos = $&vos"

* LOADED GAINS
save v(inpone) v(innone) v(outpone) v(outnone) v(inptwo) v(inntwo) v(outptwo) v(outntwo)
save vsenseonep#branch vsensetwop#branch
ac dec 20 1k 100meg
let gainone = (v(outpone) - v(outnone)) / (v(inpone) - v(innone))
let gaintwo = (v(outptwo) - v(outntwo)) / (v(inptwo) - v(inntwo))
set wr_singlescale
set wr_vecnames
wrdata opamp_one.txt gainone
wrdata opamp_two.txt gaintwo

* INPUT ADMITTANCE
* Current into the P input per volt of differential input, under each load.
let yinone = i(vsenseonep) / (v(inpone) - v(innone))
let yintwo = i(vsensetwop) / (v(inptwo) - v(inntwo))
wrdata opamp_yin_one.txt yinone
wrdata opamp_yin_two.txt yintwo

* INPUT NOISE
delete all
noise v(outpone, outnone) vdrive dec 10 10k 100meg
setplot noise1
let density = inoise_spectrum
wrdata opamp_noise.txt density
.endc
