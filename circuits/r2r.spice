* SIZING
* Each leaf carries literal sizes, so that it can carry its own layout. They come from
* these equations, with w = 1.41 um of res_high_po (0.56% sigma for each 2R leg):
*   rsheet = 325 (1 + 0.514e-3 (27 - 30)) = 324.5 Ohm/sq, the body sheet at 27 C
*   rhead = 345.83 / (w - 0.001 + 0.1558) = 221.0 Ohm, both heads
*   series l = (runit - rhead) (w - 0.001) / rsheet - 0.247
*   leg l = (2 runit - ronnom - rhead) (w - 0.001) / rsheet - 0.247, ronnom = 0.00774 runit
*   switch W = 4e5 / runit um, so the on-resistance is the same share of 2R in every leaf
*     (1.6% at ss_cold), in nf fingers of W / nf
*   ad = nf/2 W/nf 0.33, as = (nf + 1)/2 W/nf 0.33, pd = nf (W/nf + 0.33), ps = (nf + 1) (W/nf + 0.33)
* The gates are static, so each switch is drawn with a few long fingers, which keeps the
* extracted device count low. An even count puts the drains, the smaller diffusion, on
* out and dump. The two switches of a leg share one diffusion with the leg node's middle
* stripe between them, because a leg that is on hangs both sources on the summing node,
* and separate strips of two fingers doubled that load and moved the 10 MHz code at
* ss_cold onto one with 1.1 dB of ripple. Lengths and widths are on the 5 nm grid.

.subckt r2r_1136 inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss

* P HALF
* series R
xrserp7 inp nodep6 vss sky130_fd_pr__res_high_po w=1.41 l=3.725 $ (1136 - 221.0) 1.409 / 324.5 - 0.247
xrserp6 nodep6 nodep5 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrserp5 nodep5 nodep4 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrserp4 nodep4 nodep3 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrserp3 nodep3 nodep2 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrserp2 nodep2 nodep1 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrserp1 nodep1 nodep0 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegp7 inp legp7 vss sky130_fd_pr__res_high_po w=1.41 l=8.62 $ (2 x 1136 - 8.8 - 221.0) 1.409 / 324.5 - 0.247
xmoutp7 outp code7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8 $ 4e5 / 1136 um in 4 fingers
xmdumpp7 dump codeb7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp6 nodep6 legp6 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp6 outp code6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp6 dump codeb6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp5 nodep5 legp5 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp5 outp code5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp5 dump codeb5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp4 nodep4 legp4 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp4 outp code4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp4 dump codeb4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp3 nodep3 legp3 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp3 outp code3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp3 dump codeb3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp2 nodep2 legp2 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp2 outp code2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp2 dump codeb2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp1 nodep1 legp1 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp1 outp code1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp1 dump codeb1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegp0 nodep0 legp0 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutp0 outp code0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpp0 dump codeb0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
* termination
* The terminating leg lands on the summing node, so code D passes (D + 1) / 256 of the
* full scale and code 0 still gives the op-amp a DC path. No supply port reaches this cell,
* so its switch is a pair gated by code0 and codeb0, exactly one of them on at every code,
* which matches the series resistance of the other legs. At code 255 no leg reaches the
* dump, which then rests on the off switches and carries no signal.
xrtermp nodep0 termp vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmtermp1 outp code0 termp vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmtermp2 outp codeb0 termp vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8

* N HALF
* series R
xrsern7 inn noden6 vss sky130_fd_pr__res_high_po w=1.41 l=3.725 $ (1136 - 221.0) 1.409 / 324.5 - 0.247
xrsern6 noden6 noden5 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrsern5 noden5 noden4 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrsern4 noden4 noden3 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrsern3 noden3 noden2 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrsern2 noden2 noden1 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
xrsern1 noden1 noden0 vss sky130_fd_pr__res_high_po w=1.41 l=3.725
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegn7 inn legn7 vss sky130_fd_pr__res_high_po w=1.41 l=8.62 $ (2 x 1136 - 8.8 - 221.0) 1.409 / 324.5 - 0.247
xmoutn7 outn code7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8 $ 4e5 / 1136 um in 4 fingers
xmdumpn7 dump codeb7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn6 noden6 legn6 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn6 outn code6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn6 dump codeb6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn5 noden5 legn5 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn5 outn code5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn5 dump codeb5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn4 noden4 legn4 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn4 outn code4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn4 dump codeb4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn3 noden3 legn3 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn3 outn code3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn3 dump codeb3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn2 noden2 legn2 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn2 outn code2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn2 dump codeb2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn1 noden1 legn1 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn1 outn code1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn1 dump codeb1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xrlegn0 noden0 legn0 vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmoutn0 outn code0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmdumpn0 dump codeb0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
* termination
xrtermn noden0 termn vss sky130_fd_pr__res_high_po w=1.41 l=8.62
xmtermn1 outn code0 termn vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8
xmtermn2 outn codeb0 termn vss sky130_fd_pr__nfet_01v8_lvt w=352.12 l=0.15 nf=4 ad=58.1 as=72.62 pd=353.4 ps=441.8

.ends r2r_1136

.subckt r2r_2087 inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss

* P HALF
* series R
xrserp7 inp nodep6 vss sky130_fd_pr__res_high_po w=1.41 l=7.855 $ (2087 - 221.0) 1.409 / 324.5 - 0.247
xrserp6 nodep6 nodep5 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrserp5 nodep5 nodep4 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrserp4 nodep4 nodep3 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrserp3 nodep3 nodep2 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrserp2 nodep2 nodep1 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrserp1 nodep1 nodep0 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegp7 inp legp7 vss sky130_fd_pr__res_high_po w=1.41 l=16.845 $ (2 x 2087 - 16.2 - 221.0) 1.409 / 324.5 - 0.247
xmoutp7 outp code7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5 $ 4e5 / 2087 um in 2 fingers
xmdumpp7 dump codeb7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp6 nodep6 legp6 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp6 outp code6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp6 dump codeb6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp5 nodep5 legp5 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp5 outp code5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp5 dump codeb5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp4 nodep4 legp4 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp4 outp code4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp4 dump codeb4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp3 nodep3 legp3 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp3 outp code3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp3 dump codeb3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp2 nodep2 legp2 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp2 outp code2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp2 dump codeb2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp1 nodep1 legp1 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp1 outp code1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp1 dump codeb1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegp0 nodep0 legp0 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutp0 outp code0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpp0 dump codeb0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
* termination
* The terminating leg lands on the summing node, so code D passes (D + 1) / 256 of the
* full scale and code 0 still gives the op-amp a DC path. No supply port reaches this cell,
* so its switch is a pair gated by code0 and codeb0, exactly one of them on at every code,
* which matches the series resistance of the other legs. At code 255 no leg reaches the
* dump, which then rests on the off switches and carries no signal.
xrtermp nodep0 termp vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmtermp1 outp code0 termp vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmtermp2 outp codeb0 termp vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5

* N HALF
* series R
xrsern7 inn noden6 vss sky130_fd_pr__res_high_po w=1.41 l=7.855 $ (2087 - 221.0) 1.409 / 324.5 - 0.247
xrsern6 noden6 noden5 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrsern5 noden5 noden4 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrsern4 noden4 noden3 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrsern3 noden3 noden2 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrsern2 noden2 noden1 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
xrsern1 noden1 noden0 vss sky130_fd_pr__res_high_po w=1.41 l=7.855
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegn7 inn legn7 vss sky130_fd_pr__res_high_po w=1.41 l=16.845 $ (2 x 2087 - 16.2 - 221.0) 1.409 / 324.5 - 0.247
xmoutn7 outn code7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5 $ 4e5 / 2087 um in 2 fingers
xmdumpn7 dump codeb7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn6 noden6 legn6 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn6 outn code6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn6 dump codeb6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn5 noden5 legn5 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn5 outn code5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn5 dump codeb5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn4 noden4 legn4 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn4 outn code4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn4 dump codeb4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn3 noden3 legn3 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn3 outn code3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn3 dump codeb3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn2 noden2 legn2 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn2 outn code2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn2 dump codeb2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn1 noden1 legn1 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn1 outn code1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn1 dump codeb1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xrlegn0 noden0 legn0 vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmoutn0 outn code0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmdumpn0 dump codeb0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
* termination
xrtermn noden0 termn vss sky130_fd_pr__res_high_po w=1.41 l=16.845
xmtermn1 outn code0 termn vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5
xmtermn2 outn codeb0 termn vss sky130_fd_pr__nfet_01v8_lvt w=191.66 l=0.15 nf=2 ad=31.62 as=47.44 pd=192.3 ps=288.5

.ends r2r_2087

.subckt r2r_2500 inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss

* P HALF
* series R
xrserp7 inp nodep6 vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ (2500 - 221.0) 1.409 / 324.5 - 0.247
xrserp6 nodep6 nodep5 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrserp5 nodep5 nodep4 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrserp4 nodep4 nodep3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrserp3 nodep3 nodep2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrserp2 nodep2 nodep1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrserp1 nodep1 nodep0 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegp7 inp legp7 vss sky130_fd_pr__res_high_po w=1.41 l=20.42 $ (2 x 2500 - 19.4 - 221.0) 1.409 / 324.5 - 0.247
xmoutp7 outp code7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241 $ 4e5 / 2500 um in 2 fingers
xmdumpp7 dump codeb7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp6 nodep6 legp6 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp6 outp code6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp6 dump codeb6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp5 nodep5 legp5 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp5 outp code5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp5 dump codeb5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp4 nodep4 legp4 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp4 outp code4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp4 dump codeb4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp3 nodep3 legp3 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp3 outp code3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp3 dump codeb3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp2 nodep2 legp2 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp2 outp code2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp2 dump codeb2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp1 nodep1 legp1 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp1 outp code1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp1 dump codeb1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegp0 nodep0 legp0 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutp0 outp code0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpp0 dump codeb0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
* termination
* The terminating leg lands on the summing node, so code D passes (D + 1) / 256 of the
* full scale and code 0 still gives the op-amp a DC path. No supply port reaches this cell,
* so its switch is a pair gated by code0 and codeb0, exactly one of them on at every code,
* which matches the series resistance of the other legs. At code 255 no leg reaches the
* dump, which then rests on the off switches and carries no signal.
xrtermp nodep0 termp vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmtermp1 outp code0 termp vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmtermp2 outp codeb0 termp vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241

* N HALF
* series R
xrsern7 inn noden6 vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ (2500 - 221.0) 1.409 / 324.5 - 0.247
xrsern6 noden6 noden5 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrsern5 noden5 noden4 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrsern4 noden4 noden3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrsern3 noden3 noden2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrsern2 noden2 noden1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xrsern1 noden1 noden0 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegn7 inn legn7 vss sky130_fd_pr__res_high_po w=1.41 l=20.42 $ (2 x 2500 - 19.4 - 221.0) 1.409 / 324.5 - 0.247
xmoutn7 outn code7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241 $ 4e5 / 2500 um in 2 fingers
xmdumpn7 dump codeb7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn6 noden6 legn6 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn6 outn code6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn6 dump codeb6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn5 noden5 legn5 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn5 outn code5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn5 dump codeb5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn4 noden4 legn4 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn4 outn code4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn4 dump codeb4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn3 noden3 legn3 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn3 outn code3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn3 dump codeb3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn2 noden2 legn2 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn2 outn code2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn2 dump codeb2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn1 noden1 legn1 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn1 outn code1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn1 dump codeb1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xrlegn0 noden0 legn0 vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmoutn0 outn code0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmdumpn0 dump codeb0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
* termination
xrtermn noden0 termn vss sky130_fd_pr__res_high_po w=1.41 l=20.42
xmtermn1 outn code0 termn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241
xmtermn2 outn codeb0 termn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ad=26.4 as=39.6 pd=160.7 ps=241

.ends r2r_2500

.subckt r2r_2995 inp inn outp outn dump code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vss

* P HALF
* series R
xrserp7 inp nodep6 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ (2995 - 221.0) 1.409 / 324.5 - 0.247
xrserp6 nodep6 nodep5 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrserp5 nodep5 nodep4 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrserp4 nodep4 nodep3 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrserp3 nodep3 nodep2 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrserp2 nodep2 nodep1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrserp1 nodep1 nodep0 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegp7 inp legp7 vss sky130_fd_pr__res_high_po w=1.41 l=24.7 $ (2 x 2995 - 23.2 - 221.0) 1.409 / 324.5 - 0.247
xmoutp7 outp code7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3 $ 4e5 / 2995 um in 2 fingers
xmdumpp7 dump codeb7 legp7 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp6 nodep6 legp6 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp6 outp code6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp6 dump codeb6 legp6 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp5 nodep5 legp5 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp5 outp code5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp5 dump codeb5 legp5 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp4 nodep4 legp4 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp4 outp code4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp4 dump codeb4 legp4 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp3 nodep3 legp3 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp3 outp code3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp3 dump codeb3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp2 nodep2 legp2 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp2 outp code2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp2 dump codeb2 legp2 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp1 nodep1 legp1 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp1 outp code1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp1 dump codeb1 legp1 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegp0 nodep0 legp0 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutp0 outp code0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpp0 dump codeb0 legp0 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
* termination
* The terminating leg lands on the summing node, so code D passes (D + 1) / 256 of the
* full scale and code 0 still gives the op-amp a DC path. No supply port reaches this cell,
* so its switch is a pair gated by code0 and codeb0, exactly one of them on at every code,
* which matches the series resistance of the other legs. At code 255 no leg reaches the
* dump, which then rests on the off switches and carries no signal.
xrtermp nodep0 termp vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmtermp1 outp code0 termp vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmtermp2 outp codeb0 termp vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3

* N HALF
* series R
xrsern7 inn noden6 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ (2995 - 221.0) 1.409 / 324.5 - 0.247
xrsern6 noden6 noden5 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrsern5 noden5 noden4 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrsern4 noden4 noden3 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrsern3 noden3 noden2 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrsern2 noden2 noden1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrsern1 noden1 noden0 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* 2R legs less the nominal switch, one switch to out and one to dump
xrlegn7 inn legn7 vss sky130_fd_pr__res_high_po w=1.41 l=24.7 $ (2 x 2995 - 23.2 - 221.0) 1.409 / 324.5 - 0.247
xmoutn7 outn code7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3 $ 4e5 / 2995 um in 2 fingers
xmdumpn7 dump codeb7 legn7 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn6 noden6 legn6 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn6 outn code6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn6 dump codeb6 legn6 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn5 noden5 legn5 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn5 outn code5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn5 dump codeb5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn4 noden4 legn4 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn4 outn code4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn4 dump codeb4 legn4 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn3 noden3 legn3 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn3 outn code3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn3 dump codeb3 legn3 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn2 noden2 legn2 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn2 outn code2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn2 dump codeb2 legn2 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn1 noden1 legn1 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn1 outn code1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn1 dump codeb1 legn1 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xrlegn0 noden0 legn0 vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmoutn0 outn code0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmdumpn0 dump codeb0 legn0 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
* termination
xrtermn noden0 termn vss sky130_fd_pr__res_high_po w=1.41 l=24.7
xmtermn1 outn code0 termn vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3
xmtermn2 outn codeb0 termn vss sky130_fd_pr__nfet_01v8_lvt w=133.56 l=0.15 nf=2 ad=22.04 as=33.06 pd=134.2 ps=201.3

.ends r2r_2995
