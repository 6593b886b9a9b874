.subckt opamp inp inn outp outn vcm ibias en enb vdd vss

* DRAWN CORE
* Every MOSFET is in opamp_core, the drawn leaf. The resistors and MIM capacitors stay
* at this level until they are drawn.
xcore inp inn outp outn vcm ibias tailg en enb d1p d1n pl vsense vdd vss opamp_core

* BIAS RAMP
* Slows the ibias edge at wake-up to about 0.2 us, so the fold and both common-mode loops
* follow the tails instead of the pair emptying the fold nodes first.
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF
* The pair tail gate lags ibias by about 0.3 us, so the fold is on before the pair draws
* from it. The gate carries no current, so the tail still mirrors ibias.
xrtail ibias tailg vss sky130_fd_pr__res_high_po w=0.35 l=324 $ about 300 kOhm

* FIRST-STAGE COMMON MODE
* ccm keeps the sense divider flat against the fold gates and is the first-stage compensation.
xrcm1 d1p pl vss sky130_fd_pr__res_high_po w=0.35 l=86 $ 80 kOhm, sets first-stage gain
xrcm2 d1n pl vss sky130_fd_pr__res_high_po w=0.35 l=86 $ matches xrcm1
* At 1.5 pF the pair loaded d1 for the differential signal as much as ccomp does and cost
* about a fifth of the gain at 10 MHz. Half of it keeps the common-mode loop and the wake-up,
* and at a third the output common mode at ff_hot and the wake-up at ss_cold_low failed.
xccm1 d1p pl sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF
xccm2 d1n pl sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ matches xccm1
* The caps to vdd slow the common-mode loop of the fold below the pl pole.
xccomp1 vdd d1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xccomp2 vdd d1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches xccomp1

* OUTPUT CMFB SENSE
xrsense1 outp vsense vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 65 kOhm
xrsense2 outn vsense vss sky130_fd_pr__res_high_po w=0.35 l=70 $ matches xrsense1
* Dominant pole of the output CMFB. It sits on the sense node, which the ties hold at vcm
* in power-down, so the loop wakes with its capacitor already charged.
xcsense vsense vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF

.ends opamp
