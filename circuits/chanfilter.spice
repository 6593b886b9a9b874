.subckt chanfilter inp inn outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vcm vdd vss

* BIAS
xbias en enb ib1 ib2 ib3 ib4 ib5 ready vdd vss bias

* ENABLE AND READY INVERTERS
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the power-down gates of six blocks
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdbn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives fifteen clamp and tie gates
xrdbp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE INVERTERS
* Static gates only, so minimum devices. They leak a few nA at ff_hot.
xcb0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb4p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb5n codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb5p codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb6n codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb6p codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcb7n codeb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcb7p codeb7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* COMMON-MODE REFERENCE
* 1.2 MOhm in all keeps the divider near 1.8 uA at ff_hot. It stays on in power-down.
xvcmt vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=646
xvcmb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=646
xvcmc vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF, holds vcm against CMFB gate kick at wake-up

* INTEGRATORS
* Node k: summing nodes snk (caps from opk) and spk (caps from onk).
* The lead resistors are 72 to 138 Ohm, 0.52 to 0.78 of 1/(2 pi UGF C) at 200 MHz. The folded
* op-amp's first-stage pole sits below the band, so its in-band error adds Q instead of
* damping, and a tenth of the full lead left 1.4 dB of ripple at ss_cold. The 10 MHz codes
* need the same time constant as the 5 MHz codes, since the lead grows with frequency as
* the integrator's phase error does. The drawn ladders load the summing nodes with their
* switch wiring, and 1.5 times the first cut's value balances ss_cold, where the op-amp
* is slowest, against tt at the codes with fewest legs on, where the lead overshoots.
* Seen from the op-amp, the lead also puts a pole into its loop, at 1/(2 pi R) of the
* integrating capacitor in series with the summing node's. Integrators 1 and 5 have the
* least loop margin, at the codes with the most legs on, so their leads are 72 Ohm, as
* integrator 3's: 108 Ohm left 44.3 deg at ss_cold_low and 129 Ohm 43.5 (loops bench).
xamp1 sp1 sn1 op1 on1 vcm ib1 en enb vdd vss opamp
xlead1pa op1 lp1 vss sky130_fd_pr__res_high_po w=4 l=1.38 $ three in parallel, 72 Ohm
xlead1pb op1 lp1 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead1pc op1 lp1 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead1na on1 ln1 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead1nb on1 ln1 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead1nc on1 ln1 vss sky130_fd_pr__res_high_po w=4 l=1.38
xcap1p sn1 lp1 sky130_fd_pr__cap_mim_m3_1 w=53.46 l=53.46 $ C1 5.748 pF
xcap1n sp1 ln1 sky130_fd_pr__cap_mim_m3_1 w=53.46 l=53.46

xamp2 sp2 sn2 op2 on2 vcm ib2 en enb vdd vss opamp
xlead2pa op2 lp2 vss sky130_fd_pr__res_high_po w=4 l=2.14 $ two in parallel, 138 Ohm
xlead2pb op2 lp2 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead2na on2 ln2 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead2nb on2 ln2 vss sky130_fd_pr__res_high_po w=4 l=2.14
xcap2p sn2 lp2 sky130_fd_pr__cap_mim_m3_1 w=45.36 l=45.36 $ C2 4.143 pF
xcap2n sp2 ln2 sky130_fd_pr__cap_mim_m3_1 w=45.36 l=45.36

xamp3 sp3 sn3 op3 on3 vcm ib3 en enb vdd vss opamp
xlead3pa op3 lp3 vss sky130_fd_pr__res_high_po w=4 l=2.14 $ three in parallel, 92 Ohm
xlead3pb op3 lp3 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead3pc op3 lp3 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead3na on3 ln3 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead3nb on3 ln3 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead3nc on3 ln3 vss sky130_fd_pr__res_high_po w=4 l=2.14
xcap3p sn3 lp3 sky130_fd_pr__cap_mim_m3_1 w=65.28 l=65.28 $ C3 8.562 pF
xcap3n sp3 ln3 sky130_fd_pr__cap_mim_m3_1 w=65.28 l=65.28

xamp4 sp4 sn4 op4 on4 vcm ib4 en enb vdd vss opamp
xlead4pa op4 lp4 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead4pb op4 lp4 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead4na on4 ln4 vss sky130_fd_pr__res_high_po w=4 l=2.14
xlead4nb on4 ln4 vss sky130_fd_pr__res_high_po w=4 l=2.14
xcap4p sn4 lp4 sky130_fd_pr__cap_mim_m3_1 w=45.36 l=45.36 $ C4 4.143 pF
xcap4n sp4 ln4 sky130_fd_pr__cap_mim_m3_1 w=45.36 l=45.36

xamp5 sp5 sn5 outp outn vcm ib5 en enb vdd vss opamp
xlead5pa outp lp5 vss sky130_fd_pr__res_high_po w=4 l=1.38 $ three in parallel, 72 Ohm
xlead5pb outp lp5 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead5pc outp lp5 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead5na outn ln5 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead5nb outn ln5 vss sky130_fd_pr__res_high_po w=4 l=1.38
xlead5nc outn ln5 vss sky130_fd_pr__res_high_po w=4 l=1.38
xcap5p sn5 lp5 sky130_fd_pr__cap_mim_m3_1 w=53.46 l=53.46 $ C5 5.748 pF
xcap5n sp5 ln5 sky130_fd_pr__cap_mim_m3_1 w=53.46 l=53.46

* LADDERS
* runit is R_eff * 64 / 256, so code 64 gives the prototype with ideal op-amps.
* Node 2 is scaled down by 1.198: couplings into it are 1.198 R, out of it R / 1.198.
* A crossed pair on the inputs makes a positive coupling.
* The input ladder is R / 2 scaled by 0.918, which makes up the 50 Ohm source and the
* finite-gain loss, so the gain at 1 MHz is the prototype's -0.39 dB at tt.
xladin inn inp sn1 sp1 dumpin code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_1136
xladd1 op1 on1 sn1 sp1 dumpd1 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2500
xlad21 op2 on2 sn1 sp1 dump21 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2087
xlad12 on1 op1 sn2 sp2 dump12 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2995
xlad32 op3 on3 sn2 sp2 dump32 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2995
xlad23 on2 op2 sn3 sp3 dump23 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2087
xlad43 op4 on4 sn3 sp3 dump43 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2500
xlad34 on3 op3 sn4 sp4 dump34 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2500
xlad54 outp outn sn4 sp4 dump54 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2500
xlad45 on4 op4 sn5 sp5 dump45 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2500
xladd5 outp outn sn5 sp5 dumpd5 code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss r2r_2500

* POWER-DOWN CLAMPS
* While ready is low, every integrator has its outputs and its summing nodes shorted
* P to N, so its capacitors start empty with no common-mode current, and a 1 MOhm tie
* holds its common mode at vcm. Both open when ready rises.
xsho1 op1 readyb on1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few hundred ohm, far below the op-amp output resistance
xshs1 sn1 readyb sp1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, since the summing nodes sit at VDD/2
xtier1 op1 tie1 vss sky130_fd_pr__res_high_po w=0.35 l=1077 $ 1 MOhm, so vcm never supplies a clamp current
xties1 tie1 readyb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, in series with 1 MOhm
xsho2 op2 readyb on2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshs2 sn2 readyb sp2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtier2 op2 tie2 vss sky130_fd_pr__res_high_po w=0.35 l=1077
xties2 tie2 readyb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsho3 op3 readyb on3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshs3 sn3 readyb sp3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtier3 op3 tie3 vss sky130_fd_pr__res_high_po w=0.35 l=1077
xties3 tie3 readyb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsho4 op4 readyb on4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshs4 sn4 readyb sp4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtier4 op4 tie4 vss sky130_fd_pr__res_high_po w=0.35 l=1077
xties4 tie4 readyb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsho5 outp readyb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshs5 sn5 readyb sp5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtier5 outp tie5 vss sky130_fd_pr__res_high_po w=0.35 l=1077
xties5 tie5 readyb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* The top level is not drawn yet. Outputs run across the ladder rows to the next
* integrators. The summing nodes' wiring is the drawn ladders' own summing-node buses
* (11 to 21 fF to vss a ladder, extracted), so they carry no estimate.
cwo1p op1 vss 100f
cwo1n on1 vss 100f
cwo2p op2 vss 100f
cwo2n on2 vss 100f
cwo3p op3 vss 100f
cwo3n on3 vss 100f
cwo4p op4 vss 100f
cwo4n on4 vss 100f
cwo5p outp vss 100f
cwo5n outn vss 100f
cwvcm vcm vss 200f
cwen en vss 100f
cwrdy readyb vss 100f
.ends
