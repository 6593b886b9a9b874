.subckt opamp inp inn outp outn vcm ibias en enb vdd vss

* DRAWN CORE
* Every MOSFET is in opamp_core, the drawn leaf. The resistors and MIM capacitors stay
* at this level until they are drawn.
xcore inp inn outp outn vcm ibias en enb tail casref d1p d1n pl vsense ncm2 vdd vss opamp_core

* CASCODE REFERENCE
xrcas casref tail vss sky130_fd_pr__res_high_po w=1 l=10 $ about 3.7 kOhm

* FIRST-STAGE COMMON MODE
* ccm keeps the sense divider flat against the load gates and is the first-stage compensation.
xrcm1 d1p pl vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kOhm, sets first-stage gain
xrcm2 d1n pl vss sky130_fd_pr__res_high_po w=0.35 l=43 $ matches xrcm1
xccm1 d1p pl sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
xccm2 d1n pl sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ matches xccm1
* The caps to vdd slow the common-mode loop of the loads below the pl pole.
xccomp1 vdd d1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xccomp2 vdd d1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches xccomp1

* OUTPUT CMFB SENSE
xrsense1 outp vsense vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 65 kOhm
xrsense2 outn vsense vss sky130_fd_pr__res_high_po w=0.35 l=70 $ matches xrsense1
xcsense1 outp vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF keeps the sense divider flat
xcsense2 outn vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcsense1
* Dominant pole of the output CMFB, so it stays stable with no common-mode load.
xcncm2 ncm2 vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77 $ 12 pF

.ends opamp
