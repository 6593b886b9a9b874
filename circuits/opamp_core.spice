.subckt opamp_core inp inn outp outn vcm ibias en enb tail casref d1p d1n pl vsense ncm2 vdd vss

* BIAS
* One unit is w=5 l=0.5 at the ibias current (20 uA at tt).
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
xmpref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two units into the pfet reference
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pfet reference, 40 uA

* INPUT STAGE
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ 40 units, 800 uA for gm and noise
xmin1 c1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ weak inversion, gm near 11 mS
xmin2 c1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches min1
xmcas1 d1p vcasc c1p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ cascode for first-stage gain
xmcas2 d1n vcasc c1n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ matches mcas1
* The cascode gate rides on the tail, so the pair keeps about 0.15 V at any input common mode.
xmcasref vcasc vcasc casref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one cascode finger at a tenth of its current
xmcassrc vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 40 uA into the cascode reference

* LOADS AND FIRST-STAGE CMFB
* The loads are diode-connected for common mode through rcm, so the first-stage output
* common mode is the gate voltage of a pfet at the load current. The second stage is the
* same device, so it runs at a fixed multiple of the load current at every corner.
xmload1 d1p pl vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 420 uA, replica of mcs1
xmload2 d1n pl vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matches mload1
* Bleed current keeps the second stage alive while the input pair is starved.
xmbleed1 d1p ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about one unit, long for low flicker noise
xmbleed2 d1n ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches mbleed1

* OUTPUT STAGE
* Above the first-stage pole the feedforward pair carries the gain, and the zero of the two
* paths keeps the phase near -112 deg at the UGF with no Miller capacitor.
xmcs1 outp d1p vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.35 nf=19 ad=27.55 as=27.55 pd=201 ps=201 $ 1.19 times mload1, 500 uA
xmcs2 outn d1n vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.35 nf=19 ad=27.55 as=27.55 pd=201 ps=201 $ matches mcs1
xmff1 outn inp tailff vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ feedforward gm sets the UGF
xmff2 outp inn tailff vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches mff1
xmtailff tailff ibias vss vss sky130_fd_pr__nfet_01v8 w=175 l=0.5 nf=35 ad=26.1 as=26.1 pd=190.4 ps=190.4 $ 35 units, 700 uA fixed
xmtailctl tailff ncm2 vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 15 units, 300 uA steered by the output CMFB

* OUTPUT CMFB
xmcm2tail cm2tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two units, 40 uA
xmcm2a cm2mir vsense cm2tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm keeps the loop gain near 5
xmcm2b cm2dump vcm cm2tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mcm2a
xmcm2mir cm2mir cm2mir vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=2.61 pd=14.58 ps=21.87 $ 20 uA
xmcm2dump cm2dump cm2dump vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=2.61 pd=14.58 ps=21.87 $ keeps mcm2b at the Vds of mcm2a
xmcm2out ncm2 cm2mir vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=2.61 pd=14.58 ps=21.87 $ 1:1 with mcm2mir
xmcm2diode ncm2 ncm2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, drives mtailctl

* POWER-DOWN
* With en low every current-source gate goes to its rail and the loads and second stage turn off.
xmoffn1 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the node carries no current when off
xmoffn2 ncm2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp1 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp2 pl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp3 cm2mir en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp4 d1p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp5 d1n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opamp_core
