.subckt opamp inp inn outp outn vcm ibias en enb vdd vss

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

* PASSIVES
* Every resistor is a chain of 0.35 um res_high_po_0p35 segments of one length, 7.67 kOhm
* each at tt with its head, so the drawn serpentine and its model agree segment by segment.
* The capacitors are cap_mim_m3_2 over the devices, 50 um wide, top plate first.

* BIAS RAMP
* Slows the ibias edge at wake-up to about 0.2 us, so the fold and both common-mode loops
* follow the tails instead of the pair emptying the fold nodes first.
xcbias ibias vss sky130_fd_pr__cap_mim_m3_2 w=50 l=60.5 $ 6 pF
* The pair tail gate lags ibias by about 0.3 us, so the fold is on before the pair draws
* from it. The gate carries no current, so the tail still mirrors ibias.
xrtail_1 ibias rtail_1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_2 rtail_1 rtail_2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_3 rtail_2 rtail_3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_4 rtail_3 rtail_4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_5 rtail_4 rtail_5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_6 rtail_5 rtail_6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_7 rtail_6 rtail_7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_8 rtail_7 rtail_8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_9 rtail_8 rtail_9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_10 rtail_9 rtail_10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_11 rtail_10 rtail_11 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_12 rtail_11 rtail_12 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_13 rtail_12 rtail_13 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_14 rtail_13 rtail_14 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_15 rtail_14 rtail_15 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_16 rtail_15 rtail_16 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_17 rtail_16 rtail_17 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_18 rtail_17 rtail_18 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_19 rtail_18 rtail_19 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_20 rtail_19 rtail_20 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_21 rtail_20 rtail_21 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_22 rtail_21 rtail_22 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_23 rtail_22 rtail_23 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_24 rtail_23 rtail_24 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_25 rtail_24 rtail_25 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_26 rtail_25 rtail_26 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_27 rtail_26 rtail_27 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_28 rtail_27 rtail_28 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_29 rtail_28 rtail_29 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_30 rtail_29 rtail_30 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_31 rtail_30 rtail_31 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_32 rtail_31 rtail_32 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_33 rtail_32 rtail_33 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_34 rtail_33 rtail_34 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_35 rtail_34 rtail_35 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_36 rtail_35 rtail_36 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_37 rtail_36 rtail_37 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_38 rtail_37 rtail_38 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_39 rtail_38 rtail_39 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_40 rtail_39 rtail_40 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrtail_41 rtail_40 tailg vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245

* FIRST-STAGE COMMON MODE
* ccm keeps the sense divider flat against the fold gates and is the first-stage compensation.
* rcm sets the first-stage gain (85 kOhm each).
xrcm1_1 d1p rcm1_1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_2 rcm1_1 rcm1_2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_3 rcm1_2 rcm1_3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_4 rcm1_3 rcm1_4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_5 rcm1_4 rcm1_5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_6 rcm1_5 rcm1_6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_7 rcm1_6 rcm1_7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_8 rcm1_7 rcm1_8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_9 rcm1_8 rcm1_9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_10 rcm1_9 rcm1_10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm1_11 rcm1_10 pl vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_1 d1n rcm2_1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_2 rcm2_1 rcm2_2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_3 rcm2_2 rcm2_3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_4 rcm2_3 rcm2_4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_5 rcm2_4 rcm2_5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_6 rcm2_5 rcm2_6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_7 rcm2_6 rcm2_7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_8 rcm2_7 rcm2_8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_9 rcm2_8 rcm2_9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_10 rcm2_9 rcm2_10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrcm2_11 rcm2_10 pl vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
* At 1.5 pF the pair loaded d1 for the differential signal as much as ccomp does and cost
* about a fifth of the gain at 10 MHz. Half of it keeps the common-mode loop and the wake-up,
* and at a third the output common mode at ff_hot and the wake-up at ss_cold_low failed.
xccm1 d1p pl sky130_fd_pr__cap_mim_m3_2 w=50 l=7.2 $ 0.75 pF
xccm2 d1n pl sky130_fd_pr__cap_mim_m3_2 w=50 l=7.2 $ matches xccm1
* The caps to vdd slow the common-mode loop of the fold below the pl pole.
xccomp1 d1p vdd sky130_fd_pr__cap_mim_m3_2 w=50 l=20.5 $ 2 pF
xccomp2 d1n vdd sky130_fd_pr__cap_mim_m3_2 w=50 l=20.5 $ matches xccomp1

* OUTPUT CMFB SENSE
* About 69 kOhm on each side.
xrsense1_1 outp rsense1_1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_2 rsense1_1 rsense1_2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_3 rsense1_2 rsense1_3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_4 rsense1_3 rsense1_4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_5 rsense1_4 rsense1_5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_6 rsense1_5 rsense1_6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_7 rsense1_6 rsense1_7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_8 rsense1_7 rsense1_8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense1_9 rsense1_8 vsense vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_1 outn rsense2_1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_2 rsense2_1 rsense2_2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_3 rsense2_2 rsense2_3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_4 rsense2_3 rsense2_4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_5 rsense2_4 rsense2_5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_6 rsense2_5 rsense2_6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_7 rsense2_6 rsense2_7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_8 rsense2_7 rsense2_8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
xrsense2_9 rsense2_8 vsense vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=6.245
* Dominant pole of the output CMFB. It sits on the sense node, which the ties hold at vcm
* in power-down, so the loop wakes with its capacitor already charged.
xcsense vsense vss sky130_fd_pr__cap_mim_m3_2 w=50 l=60.5 $ 6 pF

.ends opamp
