.subckt opamp_core inp inn outp outn vcm ibias tailg en enb d1p d1n pl vsense vdd vss

* BIAS
* One unit is w=5 l=0.5 at the ibias current (20 uA at tt).
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit

* INPUT PAIR
xmtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ 40 units, 800 uA for gm and noise
xmin1 f1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ weak inversion, nf splits into a quad
xmin2 f1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches min1

* FOLDED CASCODE
* The fold sources are diode-connected for common mode through rcm, so the first-stage
* output common mode is the gate voltage of a pfet at the fold current and the second
* stage, the same device, runs at a fixed multiple of it at every corner.
xmfold1 f1p pl vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ replica of mcs1
xmfold2 f1n pl vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matches mfold1
* The cascode gate sits on pl, so the fold node is one lvt Vsg above the first-stage output
* and the pair drain no longer follows vdd less the load's Vsg.
xmpc1 d1p pl f1p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=6.96 pd=42.32 ps=50.78 $ lvt leaves room for mfold1
xmpc2 d1n pl f1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=6.96 pd=42.32 ps=50.78 $ matches mpc1
xmsink1 d1p ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ about 2 units, long for output resistance and flicker
xmsink2 d1n ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ matches msink1

* OUTPUT STAGE
* Above the first-stage pole the feedforward pair carries the gain, and the zero of the two
* paths keeps the phase near -110 deg at the UGF with no Miller capacitor.
xmcs1 outp d1p vdd vdd sky130_fd_pr__pfet_01v8 w=152 l=0.35 nf=16 ad=22.04 as=23.42 pd=161.3 ps=171.4 $ 0.95 of mfold1
xmcs2 outn d1n vdd vdd sky130_fd_pr__pfet_01v8 w=152 l=0.35 nf=16 ad=22.04 as=23.42 pd=161.3 ps=171.4 $ matches mcs1
xmff1 outn inp tailff vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ feedforward gm sets the UGF
xmff2 outp inn tailff vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches mff1
* The whole feedforward tail and the CMFB pair mirror nrep, a replica of the second stage,
* so the output currents track through every corner and through the wake-up ramp, and the
* CMFB trims the tail by adding current into nrep.
xmrep1 nrep d1p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.2 $ two thirds of mcs1, fast enough to charge nrep
xmrep2 nrep d1n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.2 $ matches mrep1, common mode only at nrep
* mrepc1 and mrepc2 copy the feedforward pair at its own gates, so mrepd works at the Vds of
* mtailff and the mirror ratio holds where the tail nears triode (ss_cold_low). A gate on vcm
* moved vcm by up to 75 mV at wake-up, and a gate on vsense latched the output stage low.
xmrepc1 nrep inp nrepd vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.25 nf=16 ad=21.75 as=23.11 pd=158.7 ps=168.1 $ density of mff1
xmrepc2 nrep inn nrepd vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.25 nf=16 ad=21.75 as=23.11 pd=158.7 ps=168.1 $ matches mrepc1, the signal cancels at nrep
xmrepd nrepd nrep vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=16 ad=13.92 as=15.66 pd=101.2 ps=112.9 $ short, so nrep has little gate to charge
xmtailff tailff nrep vss vss sky130_fd_pr__nfet_01v8 w=121 l=0.25 nf=22 ad=17.55 as=19.14 pd=129.1 ps=136.9 $ 1.26 times mrepd, twice mcs1

* OUTPUT CMFB
xmcm2tail cm2tail nrep vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 $ about 70 uA
xmcm2a cm2mir vsense cm2tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ sense gm, loop gain near 9
xmcm2b cm2dump vcm cm2tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches mcm2a
xmcm2mir cm2mir cm2mir vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=27.16 ps=40.74 $ wide, so mcm2a keeps its Vds at ss_cold_low
xmcm2dump cm2dump cm2dump vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=27.16 ps=40.74 $ keeps mcm2b at the Vds of mcm2a
* The positive loop through mcm2tail and mcm2out has a gain of about 0.2, well below one.
xmcm2out nrep cm2mir vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=81.48 ps=95.06 $ 3:1 with mcm2mir

* WAKE-UP
* A few uA into nrep from the enable edge on, so nrep waits just under the tail's threshold
* while the fold is still off. Charged from vss, nrep let the second stage turn on about
* 15 ns before the feedforward tail and lifted the output common mode at the slow corners.
* mrepstop opens once pl has fallen to the operating point, so the current leaves no
* common-mode offset there.
* The feedforward tail mirrors this current while the second stage is still off, so it
* pulls every output down until the fold comes on. The pull is largest at ff, 1.98 V,
* -40 C with passives high, where the current is highest and the slow ibias edge delays
* the fold by about 0.4 us. The length balances that dip against the rise at ss_cold_low.
xmrepstart nstart enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 to 10 uA over the corners
xmrepstop nrep pl nstart vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so it opens late in the fall of pl

* POWER-DOWN
* With en low every current-source gate goes to its rail and the fold and second stage turn off.
xmoffn1 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the node carries no current when off
xmoffn3 tailg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn2 nrep enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp2 pl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp3 cm2mir en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp4 d1p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp5 d1n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opamp_core
