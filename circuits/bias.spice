.subckt bias en enb ibias1 ibias2 ibias3 ibias4 ibias5 ready vdd vss

* CORE
* Beta multiplier with K = 4, so gm(m1) is close to 1/rcore and tracks res_high_po.
* The current itself moves with mobility (about 12 uA at ss_cold, 37 uA at ff_hot).
xm1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nfet, long L for low lambda
xm2a pgate ngate nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 as four unit copies
xm2b pgate ngate nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
xm2c pgate ngate nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
xm2d pgate ngate nres vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
xrcore nres vss vss sky130_fd_pr__res_high_po w=0.69 l=11.35 $ 5.7 kOhm, sets 19.8 uA at tt
xm3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ wide to keep m2 saturated at ss_cold
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ same as m3

* OUTPUTS
xmo1 ibias1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 1:1 with m4, large area for matching
xmo2 ibias2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xmo1
xmo3 ibias3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xmo1
xmo4 ibias4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xmo1
xmo5 ibias5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xmo1

* POWER-DOWN
xmpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds pgate at vdd
xmnoff ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds ngate at vss

* START-UP
* kick is high only while en is high and the core is nearly off.
xmkup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA at tt
xmksense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy of m1
xmkoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds kick low
xmstart pgate kick nstart vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, gives a start within 60 ns
xmsten nstart en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, as xmstart

* READY DETECTOR
* Quarter-scale replica of the m2 side with a larger resistor. It balances at half the core
* current, so sense rises once the core passes half its settled value.
xmrp sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ quarter copy of m4
xmrn sense ngate nready vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of m2
xrready1 nready rready1 vss sky130_fd_pr__res_high_po w=0.69 l=10.07 $ 30.9 kOhm in six segments, heads included
xrready2 rready1 rready2 vss sky130_fd_pr__res_high_po w=0.69 l=10.07
xrready3 rready2 rready3 vss sky130_fd_pr__res_high_po w=0.69 l=10.07
xrready4 rready3 rready4 vss sky130_fd_pr__res_high_po w=0.69 l=10.07
xrready5 rready4 rready5 vss sky130_fd_pr__res_high_po w=0.69 l=10.07
xrready6 rready5 vss vss sky130_fd_pr__res_high_po w=0.69 l=10.07
xmroff sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds sense low
* The detector's net current charges csense, which holds ready low until the op-amps have
* charged their ibias nodes. Both scale with the reference current.
xcsense sense vss sky130_fd_pr__cap_mim_m3_2 w=22 l=22 $ 1 pF

* TAIL REPLICA
* One op-amp's ibias node and pair tail gate at an eighth of the current, with an eighth
* of the ramp capacitance. The present detector scales with the reference current, but the
* tail gate lags ibias by a fixed RC, so at ff_hot ready came before the tails were on.
* The replica's tail RC is twice xrtail with xmtr's gate, not eight times xrtail with an
* eighth of the gate. Drawn at 2.4 MOhm, the resistor's own 146 fF to the substrate
* delayed ready by 0.4 to 0.7 us, 2.45 us after en at ss_cold.
xmo6 ibr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=2 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ an eighth of xmo1's current, where w=4 gave a seventh
xmbr ibr ibr vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.7 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ W/L an eighth of mbias, long to match xmts
xcbr ibr vss sky130_fd_pr__cap_mim_m3_2 w=20 l=20 $ 0.83 pF, an eighth of xcbias and the sink gates
xrtr1 ibr rtr1 vss sky130_fd_pr__res_high_po w=0.35 l=53.055 $ 600 kOhm in 12 segments, twice xrtail
xrtr2 rtr1 rtr2 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr3 rtr2 rtr3 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr4 rtr3 rtr4 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr5 rtr4 rtr5 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr6 rtr5 rtr6 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr7 rtr6 rtr7 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr8 rtr7 rtr8 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr9 rtr8 rtr9 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr10 rtr9 rtr10 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr11 rtr10 rtr11 vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xrtr12 rtr11 tgr vss sky130_fd_pr__res_high_po w=0.35 l=53.055
xmbroff ibr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the op-amp's ibias switch
xmtroff tgr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the op-amp's tailg switch

* TAIL DETECTOR
* tailwait falls once xmts carries 0.75 of the replica current. At 0.95 the mismatch of
* xmts and xmbr left ready low for good in 6 of 40 samples at ss_cold. At 0.75 the
* replica gate is still 1.5 to 4% from its final voltage, so xmtr makes the replica tail 1.4
* to 1.6 times slower than the op-amps', which are then within about 1%.
xmtr vss tgr vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate only, sets the replica's tail time constant with xrtr
xmts tailwait tgr vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.7 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ copy of xmbr, large area for matching
xmtref tailref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.55 l=2 ad=0.74 as=0.74 pd=5.68 ps=5.68 $ 0.75 of xmo6
* The reference is cut while ready is high, so the detector draws no current after
* wake-up and xmts alone holds tailwait low.
xmtcut tailwait ready tailref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, a few mV at 2 uA
xmtoff tailwait en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds tailwait high

* READY LOGIC
xmi1p senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crowbar while sense slews
xmi1n senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi1p
xmn1p nor1 senseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, stack of three
xmn3p nor2 tailwait nor1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, stack of three
xmn2p ready enb nor2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, stack of three
xmn1n ready senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, minimum
xmn2n ready enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, minimum
xmn3n ready tailwait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, minimum

.ends bias
