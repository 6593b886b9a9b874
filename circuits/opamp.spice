.subckt opamp inp inn outp outn vcm ibias en enb vdd vss

* BIAS
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, 20 uA from the bias block
xmpref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two units, 40 uA into the pfet reference
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pfet reference, wide so the CMFB tail keeps headroom

* INPUT STAGE
* The cascode gate sits one cascode Vgs and the drop across xrcas above the tail, so the
* pair keeps about 0.15 V of Vds at every input common mode.
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ 40 units, 800 uA, wide for Vds of 0.15 V at ss_cold
xmin1 c1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ weak inversion for gm and noise at 380 uA
xmin2 c1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches min1
xmcas1 d1p vcasc c1p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ lvt cascode, the pair alone gives a gain near 60
xmcas2 d1n vcasc c1n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ matches mcas1
xmload1 d1p pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=1 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ lvt leaves the CMFB mirror headroom at ss_cold, L = 1 for low gm and gds
xmload2 d1n pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=1 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ matches mload1
xmcasref vcasc vcasc casref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one cascode finger at a tenth of its current
xrcas casref tail vss sky130_fd_pr__res_high_po w=1 l=10 $ about 3.7 kOhm, 0.15 V across the input pair
xmcassrc vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 40 uA into the cascode reference
xcomp1 d1p vdd sky130_fd_pr__cap_mim_m3_1 w=32.0 l=32.0 $ 2 pF sets the feedforward zero below the UGF
xcomp2 d1n vdd sky130_fd_pr__cap_mim_m3_1 w=32.0 l=32.0 $ matches xcomp1

* OUTPUT STAGE
xmcs1 outp d1p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5 $ 25 fingers, 500 uA, L = 0.25 for leakage
xmcs2 outn d1n vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5 $ matches mcs1
xmff1 outn inp tailff vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ feedforward gm sets the UGF
xmff2 outp inn tailff vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches mff1
xmtailff tailff ibias vss vss sky130_fd_pr__nfet_01v8 w=175 l=0.5 nf=35 ad=26.1 as=26.1 pd=190.4 ps=190.4 $ 35 units, 700 uA fixed
xmtailctl tailff ncm2 vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 15 units, about 300 uA steered by the output CMFB

* FIRST-STAGE CMFB
* Holds d1p and d1n at vrep, so mcs1 and mcs2 run at 25 times the replica current.
* It steers the loads up and the sinks down together, so d1 stays near vrep when the
* input pair is starved at wake-up.
xmrep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of mcs1, so 25 times its 20 uA
xmrepsink vrep ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, 20 uA
xmcm1tail cm1tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 40 uA
xmcm1a ncm1 d1p cm1tail cm1tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion sense
xmcm1b ncm1 d1n cm1tail cm1tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mcm1a
xmcm1c ncm1b vrep cm1tail cm1tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mcm1a
xmcm1d ncm1b vrep cm1tail cm1tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mcm1a
xmcm1diode ncm1 ncm1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 20 uA at balance
xmcm1mir pload ncm1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ four times, 80 uA
xmloadref pload pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two load fingers, so the loads carry 5.5 times
xmcm1diodeb ncm1b ncm1b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 20 uA at balance
xmsink1 d1p ncm1b vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ three times, 60 uA, pulls d1p down when the pair is starved
xmsink2 d1n ncm1b vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ matches msink1

* OUTPUT CMFB
xrsense1 outp vsense vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 65 kOhm
xrsense2 outn vsense vss sky130_fd_pr__res_high_po w=0.35 l=70 $ matches xrsense1
xcsense1 outp vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF keeps the sense divider flat
xcsense2 outn vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcsense1
xmcm2tail cm2tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two units, 40 uA
xmcm2a cm2mir vsense cm2tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L lowers gm and the loop bandwidth
xmcm2b cm2dump vcm cm2tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mcm2a
xmcm2mir cm2mir cm2mir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 uA
xmcm2dump cm2dump cm2dump vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps mcm2b at the same Vds as mcm2a
xmcm2out ncm2 cm2mir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with mcm2mir
xmcm2diode ncm2 ncm2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, drives mtailctl

* POWER-DOWN
* With en low every current-source gate goes to its rail and d1p, d1n turn the output
* devices off.
xmoffn1 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, the node carries no current when off
xmoffn2 ncm1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn3 ncm1b enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn4 ncm2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp1 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, the node carries no current when off
xmoffp2 pload en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp3 vrep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp4 cm2mir en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp5 d1p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp6 d1n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opamp
