# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in. Figures are from the schematic.

## Whole-filter AC runs found the filter in power-down

Every AC run of the first integration failed its operating point: Newton, gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which takes the enable source at its t = 0 level. The op-amps were therefore off and the search walked to code 255 on a dead filter (0.24 MHz, +23 dB). The cause is the leapfrog itself, since integrators 2 to 4 have DC feedback only around the whole loop. The fix is a `.nodeset` of every signal node at VDD/2 in the bench fixture, after which the operating point converges directly at every corner.

## First op-amp cut lost its output common mode at ff_hot and woke stuck

The first op-amp held its first-stage common mode with a CMFB amplifier against a replica diode. At ff_hot its output common mode sat 176 mV above vcm, because the second-stage pfet current and the fixed feedforward tail did not track over corners, and the first-stage loop had 35 deg of margin. In direct unity-gain feedback it woke with the outputs near 0.4 V and crawled out only after 2 us. We replaced the first-stage CMFB amplifier by replica loads: the loads are diode-connected for common mode through 40 kOhm and 1.5 pF, and the second stage is the same device at 1.19 times their width, so its current is a fixed multiple of the load current at every corner. A bleed current on the first-stage outputs keeps the second stage alive while the input pair is starved.

## Full-value lead resistors drooped the band edge

With lead resistors at 1/(2 pi UGF C) for 200 MHz (93 to 192 Ohm) the response drooped to 1.7 dB of ripple and -1.24 dB at 1 MHz at tt. The op-amp's UGF of 240 to 460 MHz leaves little excess phase, so the full lead over-compensates. A sweep of the lead scale at tt, with ideal resistors in a copy of the top level, gave 0.45 dB of ripple with no lead, 0.56 dB at a tenth and 1.69 dB at the full value. The lead resistors are now 10 to 19 Ohm.

## Passband gain 0.9 dB low

After the lead fix the whole passband sat about 0.9 dB low at tt. The loss comes from the op-amp's finite gain against the ladders' summing-node conductance, which is several times the signal conductance at the 5 MHz codes. The input ladder was scaled by 0.918, which brings the gain at 1 MHz to the prototype's -0.39 dB at tt.

## Output CMFB nearly unstable in the op-amp bench

With no common-mode load the output CMFB rang: 23% overshoot on a step of vcm at tt, and the loop gain inferred as H / (1 - H) crossed unity with 15 to 38 deg. A 12 pF capacitor on the CMFB mirror node now sets its dominant pole, and the step overshoot is 2 to 6% (about 62 to 69 deg). The H / (1 - H) form was dropped for this loop, because vcm also reaches the CMFB tail through gate capacitance and spoils it above 10 MHz.

## Power bench read 6 mW on a latched filter

The power and power-down benches first ran at code 0. At code 0 no leg of any ladder reaches a summing node, so the summing nodes float, sink to about 0.24 V, and the op-amps latch with their outputs near 1.35 V while drawing a third of their current. Both benches now set the 5 MHz code first, and the power bench fails when the output common mode is more than 50 mV off vcm. Code 0 is not a valid setting of the filter.

## Inverting stage with 10 kOhm oscillated

The offset bench first used 10 kOhm resistors around the op-amp. The 5 kOhm they present at each input, with the input pair's capacitance, puts a pole near 50 MHz in the feedback path, and the stage oscillated. The bench now uses 2.5 kOhm, the size of a ladder port. In the filter every integrator has capacitive feedback at high frequency, so it does not see this pole.

## Common mode wanders in direct unity-gain feedback

With outp tied to inn and outn to inp, the input common mode follows the output, and the common mode drifts by about 0.15 V with a period of about 3 us. The filter never connects an op-amp this way, so the offset bench uses the inverting stage.

## Wake-up passed on its own end value

The first wake-up deck took its final value from the end of the same transient, so a filter that never woke would pass with an output near zero. The final value now comes from 100 mV times the DC gain of an AC run at the same corner and code, and the deck fails when the output is not within 1% of it at the end.

## Bench cubic was even

The first IIP3 test case wrote its cubic as `v(x)^3`, which the ngspice B source evaluates as |x|^3, so the product at 1 MHz was absent and the test read 48 dBV. The case now writes `v(x) * v(x) * v(x)`.

## Noise and DC-gain budgets of the op-amp

Three attempts on the op-amp's budgets are recorded here, all measured with `signoff sim signoff/chanfilter.toml opamp_ac` on the schematic.

- Replica loads and bleed at one unit: input noise 4.29 to 4.41 nV/rtHz, DC gain 43.3 to 46.9 dB into 0.8 kOhm a side. The bleed devices gave 21% of the noise at ff_hot, mostly flicker.
- Lvt loads and second stage at L = 0.5 with long bleed devices: noise 3.47 to 3.89 nV/rtHz, but DC gain fell to 36.9 to 38.5 dB, the passband fell to -2.2 dB at ff_hot and the output common mode moved 122 mV. Reverted.
- Long bleed devices alone (kept): noise 4.02 to 4.10 nV/rtHz, DC gain unchanged, output common mode within 17 mV.

The DC gain is lowest at ss_cold because the standard pfet loads need about 1.18 V there: in the operating point of the replica-load version at ss_cold the first-stage outputs sat at 0.44 V, below the cascode gate at 0.96 V, so the cascode runs in triode.

The filter's noise row is met with this op-amp, since the op-amps give only 21 to 38% of the filter's noise.

## Code 0 latched the filter

A code register that resets to 0 connects no ladder leg to any summing node, so the summing nodes have no DC path and the op-amps latch. The `code0` bench (enable edge at code 0, input at rest) read the output common mode 470 mV off vcm at tt, with an inner node 537 mV off. The terminating leg of each ladder now lands on the summing node through its switch pair instead of on the dump, so code D passes (D + 1) / 256 of the full scale and every code has a DC path. The same bench then reads 10.4 mV at tt and at most 21.6 mV over the four corners. Every 5 MHz and 10 MHz code moved down by one.

Code 0 is still a poor setting, only a safe one. Its summing-node conductance is 85 times the signal conductance, so the op-amp's finite gain takes the DC gain to -14.6 dB and the cutoff to 52 kHz at tt. The search and the response measure took their reference gain at 100 kHz, which lies above that cutoff, so both now sweep from 1 kHz and take the reference there.

## Dummy gates on the finger strips failed LVS

The first layout ended every finger strip with a dummy gate on the strip's own diffusion, its outer source or drain strapped to the inner one and its gate on the guard ring. Each dummy then had its source and drain on one net (outp, tailff, c1p and others) but its gate on the rail, and LVS counted it as a device: 16 nfet groups in the layout against 11 in the schematic. The dummies are now poly lines 75 nm beyond each end of the diffusion, tied to the ring through li, so every end finger still sees a poly neighbour near the gate pitch and no extra device is extracted.

## Output CMFB margin fell on the first extracted op-amp

The first floorplan lowered the output CMFB margin of `opamp_ac` from 61 deg on the schematic to 50 deg at tt, and from 59 to 49 deg at ss_cold. The bench loads the outputs with a differential capacitor only, so the common-mode loop sees just the node capacitance of outp and outn, and the layout adds about 85 fF to each: 30 fF to tailff along the feedforward fingers and 27 fF to vdd along the second-stage fingers. In a copy of the bench's CMFB step, dropping the extracted capacitors of outp and outn brought the margin back to 59 deg, and dropping those of cm2mir alone gained 1.5 deg, since cm2mir then ran 130 um from the CMFB pair to its mirror. The second floorplan puts the CMFB pair beside the feedforward pair, directly under the row of its pfet mirror, and cm2mir falls from 42 to 21 fF. The margin is now 55 deg at tt and 53 deg at ss_cold. The finger coupling of outp and outn is left as drawn, because the source and drain straps of a multi-finger device run side by side by construction.

## Op-amp pair had no headroom under its pfet loads

The pair of the first cut drained into pfet loads through an nfet cascode, so its drain sat at vdd less the loads' Vsg. At ss_cold that left the pair 85 mV against a Vdsat of 63 mV, and A0 was 43 to 46 dB. We first tried pfet_01v8_lvt loads with an lvt second stage at the same sizes. The first-stage output rose to 1.31 V at tt and 0.97 V at ss_cold, but the lvt devices' output resistance took A0 down to 34.0 and 34.2 dB at ss_cold and tt, and the second stage ran at 1.5 times its replica current, so the output common mode sat 160 mV above vcm at tt (`signoff sim signoff/chanfilter.toml opamp_ac` at tt and ss_cold). We reverted it.

The first stage is now a folded cascode. The pair drains into fold nodes held up by pfet sources, an lvt pfet cascode with its gate on pl carries the signal down to d1p and d1n, and long nfet sinks of about 2 units load them. The fold sources are the replica of the second stage, as the loads were before. The pair keeps 0.92 to 0.94 V across it at every corner, A0 is 51.4 to 54.1 dB, and the passband at ss_cold_low moved from -0.946 to -0.30 dB. The bleed devices and the nfet cascode with its reference went.

## Output CMFB step margin read negative after its pole moved

With the dominant pole of the output CMFB moved from ncm2 to the sense node, the step of vcm used by the bench reached the CMFB pair directly while the feedback came through the pole, and the step response overshot far past what a second-order loop gives. The bench read -63 deg at tt. The margin now comes from the ratio of the output common-mode impedance with the loop open and closed, as for the first-stage loop, with the sense node held at AC ground in the open copy. It reads 79 to 82 deg at a loop gain of 14 to 18.

## Output common mode swung rail to rail at wake-up

Every op-amp's output common mode fell about 0.5 V below vcm and then rose about 0.8 V above it within 0.3 us of `en` (839 mV at tt in `signoff sim signoff/chanfilter.toml wakeup --corner tt`). Three things caused it. ncm2 had 12 pF charged by the CMFB mirror current, so the steered part of the feedforward tail came on about 0.3 us late. The pair drew 800 uA from the fold nodes before the fold sources were on, because their gate (pl) could only fall as fast as the sinks discharged d1p and d1n, so d1 then fell through its operating point and turned the second stage on hard. And `ready` rose 40 ns after `en`. Each change below was run with the same command, at tt unless a corner is named.

| Change | Largest deviation |
|---|---|
| none (folded first stage) | 855 mV |
| CMFB dominant pole moved from ncm2 to a 6 pF capacitor on the sense node, which the ties hold at vcm in power-down | 804 mV |
| 6 pF on ibias, so the bias edge takes about 0.2 us | 824 mV |
| fixed part of the feedforward tail mirrored from a replica of the second stage | 663 mV |
| pair tail gate behind 100 kOhm, so the pair comes on after the sinks | 287 mV |
| whole feedforward tail and CMFB tail on the replica node, CMFB trim added into it | 472 mV, 617 at ss_cold |
| pair tail resistor 300 kOhm | 355 mV |
| replica at a quarter of the second stage, its mirror at L = 0.25, CMFB mirror 3:1 | 186 mV, 260 at ss_cold, 197 at ff_hot, 309 at ss_cold_low |
| sinks halved to about 2 units | 238 mV at ss_cold_low |
| 1 pF on the ready detector, so `ready` waits about 0.3 us at tt | 137 mV, 220 at ss_cold, 172 at ff_hot, 238 at ss_cold_low |

The row of 150 mV is met at tt only. What remains is a spike of about 20 ns when the fold turns on and d1 falls through the second stage's threshold faster than the replica node can follow. The best figures are those of the last line.

## Output common mode off vcm at the slow cold corners

With the feedforward tail mirrored from the second-stage replica, the output common mode ends within 1 mV of vcm at tt, but 37 to 44 mV off at ss_cold, ff_hot and ss_cold_low in the wake-up bench. At ss_cold_low the feedforward tail node sits at 0.16 V, 42 to 53 mV above the tail's Vdsat, so the tail's ratio to its mirror falls and the CMFB (loop gain 14 there) trims the difference. The row of 50 mV holds at every corner on the schematic, with 6 mV to spare at ss_cold_low.

## Replica mirror lost its ratio near triode, and its fixes disturbed vcm

To remove the cold-corner error of the previous note, a cascode copying the feedforward pair (mrepc, an lvt nfet at the pair's current density) now sits above the replica diode, so the diode works at the Vds of the feedforward tail. With its gate on vcm the output common mode ended within 2 mV of vcm at ss_cold and ss_cold_low, but the gate charge of five such devices moved vcm by 38 to 75 mV at wake-up against the 20 mV row. With its gate on vsense the DC operating point of opamp_ac found a second state, with mrepc off, nrep high, the tail at its limit and the outputs low, and the CMFB loop read no gain. The cascode is now split in two halves with their gates on inp and inn, which sit at the feedforward pair's own gate voltage, and the signal cancels at nrep. The inputs carry about 0.3 pF more gate.

## Wake-up common mode met with a larger replica

The spike of the note on wake-up was the replica node following the second stage about 10 ns late. Each change below was run with `signoff sim signoff/chanfilter.toml wakeup` at the corners named.

| Change | tt | ss_cold | ff_hot | ss_cold_low |
|---|---|---|---|---|
| mrepc on inp and inn, replica at a quarter of the second stage | 190 mV | | 198 mV | |
| replica at half of the second stage | 123 mV | 137 mV | 142 mV | 152 mV |
| sense pair three times wider (reverted, its gate charge moved vcm by 18 mV) | | | 143 mV | 169 mV |
| replica at two thirds of the second stage | 114 mV | 117 mV | 134 mV | 130 mV |
| CMFB mirror 5:1 (reverted, the filter did not settle at ss_cold_low) | 150 mV | | | |

The replica at two thirds is kept. The output CMFB loop gain is 7.9 to 8.7 there (`signoff sim signoff/chanfilter.toml opamp_ac`), below the 14 to 22 of the quarter replica, because the CMFB trim is now a smaller share of nrep. The output common mode ends closer to vcm all the same, 0.2 to 17 mV in opamp_ac and 0.8 to 20 mV in the wake-up bench, since the tail now tracks the second stage at every corner.

## Band-edge peaking with the folded op-amp

With the folded op-amp the ripple at ss_cold rose from 0.90 to 1.42 dB, a peak of 1.2 dB at 4.5 MHz (`signoff sim signoff/chanfilter.toml ac --corner ss_cold`). The first-stage pole of the old op-amp sat at 2.9 to 6 MHz, so in the band its finite gain damped each integrator and hid part of the lead resistors' work. The folded stage has its pole below 1 MHz, and in the band its error is the phase lag of a finite GBW, which adds Q. A sweep of the lead resistors at ss_cold gave 1.54 dB at half the old value, 1.30 dB at 1.5 times, 1.03 dB at 2.9 times and 0.79 dB at 4 times. The leads are now 4 times the old value (40 to 76 Ohm), and the ripple is 0.49 to 0.79 dB at the four corners.

## First-stage gain set by rcm

With the folded stage the first-stage output resistance is set by rcm, since the cascode and the long sinks sit far above it. A sweep of rcm with `signoff sim signoff/chanfilter.toml opamp_ac` and `wakeup` gave:

| rcm | A0 at tt | A0, lowest corner | Largest wake-up deviation |
|---|---|---|---|
| 40 kOhm | 53.1 dB | 51.3 dB (ss_cold) | 130 mV (ss_cold_low) |
| 80 kOhm | 56.4 dB | 55.1 dB (ss_cold) | 141 mV (ss_cold_low) |
| 100 kOhm | | | 145 mV (ss_cold_low) |
| 160 kOhm | 58.8 dB | 57.7 dB (ff_hot) | 152 mV (ss_cold_low) |

The gain at 5 MHz does not move with rcm, because above the first-stage pole it is set by gm and the capacitance at d1. The slower pl node delays the fold at wake-up, and at 160 kOhm the wake-up row failed at ss_cold_low, so rcm is 80 kOhm. Each doubling also took some damping from the integrators, and at 160 kOhm the ripple at ss_cold rose to 0.97 dB with the leads of the previous note, so the leads went up to 5 times their old value. With rcm at 80 kOhm the ripple is 0.52 to 0.70 dB.

## Wake-up common mode missed with the extracted op-amp

With the extracted op-amp core the wake-up peak read 134 mV at tt, 183 at ss_cold, 157 at ff_hot and 204 at ss_cold_low (`signoff sim signoff/chanfilter.toml wakeup --corner C --samples 0`). We saved the internal nodes of the extracted ss_cold and ss_cold_low decks and found two parts in the spike.

- nrep started from vss. When d1 fell through the second stage's threshold, mcs and mrep turned on together, but mrep first had to charge nrep to about 0.75 V before the feedforward tail conducted. For about 15 ns the second stage drove the outputs with nothing to pull them down, which gave the first 120 mV. The wiring and the separate fingers on nrep make this node slower in the extracted core.
- The fold caught d1 late. Until the fold sources carry the pair current, the pair holds f1p and f1n at the tail voltage, so f1 must then rise by about 0.9 V before the cascode stops d1. With the extracted wiring on f1, d1 fell 35 to 45 mV past its operating point and the second stage ran above its current for a few ns. This gave the last 60 mV at ss_cold and sets the figure that remains at ss_cold_low.

A long pfet (mrepstart, gate on enb) now feeds 4 to 12 uA into nrep from the enable edge, through an lvt nfet (mrepstop) with its gate on pl. nrep settles about 0.2 V under its operating point while the fold is still off, so the tail follows the second stage at once. The switch opens as pl falls toward its operating point, and at ff_hot it passes 2.7 nA there, so the current leaves no common-mode offset.

We tried each change below on the extracted wake-up deck, with the new devices added to the extracted netlist, and the last line with the devices drawn and extracted.

| Change | tt | ss_cold | ff_hot | ss_cold_low |
|---|---|---|---|---|
| none | 134 mV | 183 mV | 157 mV | 204 mV |
| pair tail resistor 600 kOhm (rejected, wake-up took 2.06 us) | | 166 mV | | |
| pfet w=0.42 l=16 from vdd into nrep, gate on enb | | 162 mV | | |
| the same pfet at l=4 | | 102 mV | | 150 mV |
| the same pfet at l=2 (rejected, see below) | 53 mV | 69 mV | 98 mV | 109 mV |
| l=2 with matched pfets into outp and outn to cancel its offset | | | 95 mV | 128 mV |
| nfet w=1 l=1.5 on ibias pulling cm2mir down, so mcm2out precharges nrep | | 143 mV | | |
| l=4 and the cm2mir nfet together (rejected, 4.6 mV of offset) | | | | 111 mV |
| l=2 through mrepstop, w=0.42 | 37 mV | 92 mV | 65 mV | 124 mV |
| mrepstop at w=4 | 38 mV | 91 mV | 97 mV | 126 mV |
| l=1 through mrepstop | | | 101 mV | 102 mV |
| l=1.25 through mrepstop | | | 71 mV | 110 mV |
| l=1.5 through mrepstop, drawn and extracted | 58 mV | 100 mV | 59 mV | 117 mV |

Without the switch, the start-up current stays in nrep, and the output CMFB must trim it away. In `signoff sim signoff/chanfilter.toml opamp_ac --corner ff_hot` that moved the output common mode from 16.8 to 21.8 mV off vcm, against the row of 25 mV. A larger current lifts nrep over the tail's threshold at ff_hot before the second stage is on, and the outputs then fall by up to 100 mV. A wider switch passes more of the current at ff_hot with the same result. At the slow corners every figure above is a rise above vcm. At tt and ff_hot the figures with the switch are dips below vcm.

## Wake-up common mode at the fast cold crossing

The rerun of `make crossings` on the extracted op-amp with the start-up current into nrep met every row at the four crossings but one. At ff, 1.98 V, -40 C with passives high the wake-up common-mode peak was 168.3 mV against the project's 150 mV, where the four corners of the configuration gave 58 to 117 mV.

We saved the inner nodes of the extracted wake-up deck at that crossing (code 82). The peak is a dip and it is deepest at the last integrator: -168 mV at int5, -152 mV at int3 and int4 and -93 mV at int1. It is reached 390 ns after `en` and 270 ns before `ready` (at 760 ns), so the clamps are still closed.

- From 60 ns after `en` mrepstart feeds 12.8 uA into nrep. The fold and the second stage are still off, so mrepd carries all of it and the feedforward tail draws 16 uA from the outputs of every op-amp.
- Nothing sources current into the outputs until the fold comes on at about 500 ns. The output CMFB can only add current into nrep, and its pfet mirror (cm2mir) is still below threshold at -40 C.
- The common mode of the whole filter therefore falls at about 0.5 mV/ns. It falls least at int1, which the input ladder holds near the source common mode.

The crossing combines the largest start-up current with the latest fold. The long pfet has vdd across its gate, so its current is highest at ff and 1.98 V. The beta multiplier gives its lowest current with ff mobility at -40 C and res_high_po high, so ibias reaches the threshold of the sinks late and pl starts to fall only about 0.25 us after `en`. At ff_hot the current is 11.8 uA but pl falls about 0.1 us after `en`, and at ss_cold_low pl waits about 0.22 us but the current is 4.2 uA.

The start-up current cannot simply be cut, because the slow corners need nrep precharged to avoid the rise of the earlier note. With mrepstart edited in the extracted deck, l = 2 gave 125 mV at the crossing and 130 mV at ss_cold_low, and l = 2.5 gave 98 and 139 mV. mrepstart is now 2 um long (3.2 to 9.9 uA), which leaves about the same margin at both ends. With the device drawn and extracted (`signoff sim signoff/chanfilter.toml wakeup` at the corners, `signoff sim benches/crossings.toml wakeup --corner ff_cold_high`):

| Corner | l = 1.5 | l = 2 |
|---|---|---|
| tt | 58 mV | 39.6 mV |
| ss_cold | 100 mV | 97.6 mV |
| ff_hot | 58.6 mV | 65.6 mV |
| ss_cold_low | 117.3 mV | 131.6 mV |
| ff_cold_high | 168.3 mV | 125.2 mV |

At the crossing the move of vcm fell from 15.6 to 12.3 mV. The output common mode still ends 23.7 mV off vcm there (limit 50), as it ends 20.4 mV off at ff_hot, because that error is set by the output CMFB at the fast corners and not by the wake-up. Every row of `opamp_ac` held at the four corners with the same figures as before (output common mode 16.8 mV off at ff_hot, CMFB margin 63.7 deg at the lowest), since mrepstop keeps the current out of nrep once the op-amp is biased.

## Band-edge peaking at the 10 MHz codes

At the code that the search picks for 10 MHz the ripple was 1.36 dB at tt (code 127), 1.89 dB at ss_cold (161), 1.01 dB at ss_cold_low (96) and 0.78 dB at ff_hot (106), with the extracted op-amp core (`signoff sim signoff/chanfilter.toml ac --corner C --at code=N --samples 0`). The 5 MHz ripple was 0.89 dB at ss_cold.

A lead resistor in series with the integrating capacitor gives a phase lead that grows with frequency, as the phase error of an integrator around a one-pole op-amp does, so a lead that is right at the 5 MHz codes would be right at 10 MHz too. Two things break that here:

- Each ladder leg that is on hangs its switch channel on the summing node, about 0.3 pF a leg for a 2500 Ohm ladder, which raises the noise gain and with it the phase error. At tt code 128 (two legs on) gave 0.77 dB and code 127 (eight legs on) 1.36 dB, although both pass nearly the same conductance.
- The op-amp's in-band GBW moves 2.6 times over the corners (376 MHz at ss_cold, 963 MHz at ff_hot) while the leads follow the passives only. The leads therefore fall short at ss_cold and overshoot at ff_hot, and the error doubles at 10 MHz.

We ran each change below at the codes that the search had picked before any change (65 and 127 at tt, 81 and 161 at ss_cold, 53 and 106 at ff_hot, 47 and 96 at ss_cold_low), with `ac --at code=N`. In the lines with scaled leads the drawn leads were kept and an ideal resistor was added in series, only for this sweep. Figures are the ripple in dB, 5 MHz code / 10 MHz code.

| Change | tt | ss_cold | ff_hot | ss_cold_low |
|---|---|---|---|---|
| none | 0.56 / 1.36 | 0.89 / 1.89 | 0.53 / 0.78 | 0.70 / 1.01 |
| leads 1.5 times | 0.67 / 0.54 | 0.56 / 0.87 | 0.71 / 0.69 | 0.56 / 0.60 |
| leads 2 times | 1.07 / 0.96 | 0.80 / 0.82 | | |
| ladder switches at half width | 0.56 / 0.79 | 0.68 / 1.35 | 0.65 / 0.57 | 0.54 / 0.74 |
| half-width switches, leads 1.25 times | 0.64 / 0.56 | 0.56 / 0.87 | 0.67 / 0.66 | 0.57 / 0.57 |
| half-width switches, leads 1.5 times | 0.76 / 0.87 | 0.64 / 0.60 | 0.87 / 1.00 | 0.64 / 0.79 |
| ccm 0.75 pF and ccomp 1 pF in the op-amp | 0.66 / 0.61 | 0.59 / 0.55 | 0.72 / 0.65 | 0.55 / 0.57 |
| ccm 0.75 pF | 0.56 / 0.91 | 0.64 / 1.26 | 0.58 / 0.55 | 0.56 / 0.72 |
| ccm 0.75 pF, leads 1.25 times | 0.70 / 0.53 | 0.55 / 0.78 | 0.80 / 0.70 | 0.56 / 0.57 |
| ccm 0.75 pF, leads 1.25 times, switches at three quarters | 0.77 / 0.59 | 0.59 / 0.64 | 0.68 / 0.70 | 0.58 / 0.61 |

The ripple at a single code hides the bit pattern. Over codes 155 to 171 at ss_cold the leads at 1.5 times gave 0.74 to 1.29 dB, and the half-width switches with leads at 1.25 times 0.80 to 1.20 dB, both above 1 dB at the code that the search then picks. The op-amp's ccm and ccomp (the first-stage capacitors of its resistor level, which the core layout does not hold) load d1 for the differential signal, and halving ccm raised the loaded gain at 10 MHz from 58.5 to 70.9 at tt and from 36.6 to 44.5 at ss_cold, with no current (`signoff sim signoff/chanfilter.toml opamp_ac`). Three of the candidates failed other rows:

- ccm 0.75 pF with ccomp 1 pF: op-amp phase margin 51.4 deg at ss_cold, output common mode 55.3 mV off vcm at ff_hot (row 25) and a wake-up peak of 165 mV at ss_cold_low (row 150).
- ccm 0.5 pF with leads 1.25 times: output common mode 35.7 mV off vcm at ff_hot and a wake-up peak of 152.8 mV at ss_cold_low.
- Switches at three quarters width: the wake-up peak at ss_cold_low rose from 134 to 150.6 mV at code 48, since the switch channels also filter the summing nodes' common mode at wake-up.

The filter now has ccm at 0.75 pF, leads 1.25 times their earlier value (60 to 115 Ohm, res_high_po) and ladder switches at their earlier width.

## Differential oscillation of the op-amp test stage

The op-amp's output common mode in its inverting test stage (2.5 kOhm in and back each side, 2 pF differential, woken at 20 ns) was first read at one instant, then as the largest deviation over 1 to 3 us, and this note first described a common-mode limit cycle. That was a symptom. Run to 8 us with the differential output written out, the stage oscillates differentially from about 1.1 us after the enable edge and does not decay: 99 MHz and 178 mV pp at tt, 114 MHz and 329 mV at ff_hot, 104 MHz and 265 mV at ss_cold_low, none at ss_cold. The common-mode ripple is its second harmonic.

Cause: the stage's 2.5 kOhm against the op-amp's input capacitance (1.7 to 1.9 pF a side from 30 to 100 MHz, with the extracted core) puts a pole near 71 MHz into the feedback factor, where the op-amp's open loop into 2 pF already lags by -145 to -155 deg with 9 to 25 dB of gain. `opamp_pm` judged unity feedback only, and a transient with both inputs at vcm showed the oscillation only where it happened to grow early.

Fix so far: the stage is now judged by its loop, broken at the op-amp's outputs by Tian's probe (`opamp_tran` with `benches/stage_margin.py`), and by a 10 mV differential step 1.5 us after the enable edge whose ringing is read 1 to 1.5 us later. With the extracted core the margin is -4.3 deg at tt (unity at 110 MHz), 2.9 at ss_cold, -9.9 at ff_hot and -11.3 at ss_cold_low, and the ringing 168, 1.4e-5, 316 and 259 mV pp. A margin of 2.9 deg at ss_cold still decays within 1 us there. Three attempts on the op-amp (attempt records of the stage margin) either missed the margin or took the gain at 5 and 10 MHz under its rows, so the stage rows and `opamp_ocm_err` stay pending with these figures. The stage itself is not changed. In the filter each op-amp sees capacitive feedback at these frequencies, and its loop in place is measured by the loops bench.

## Fourth attempt on the op-amp budgets

Both budgets got a fourth attempt by a route not tried before, on a branch of the op-amp that still had ccm at 1.5 pF and the earlier leads. Figures are from `signoff sim signoff/chanfilter.toml opamp_ac`, `wakeup`, `ac`, `noise` and `power`, on the schematic where marked and otherwise with the redrawn core extracted. `signoff run signoff/opamp.toml` passed on the redrawn core.

For the DC gain, rcm went and the first-stage common mode was sensed on gates only: a diode-connected pfet on pl (w=8 l=0.35) whose current an nfet copies from nrep (w=3.5 l=0.25), so the loop settles where the replica carries a fixed multiple of the fold current. Without rcm the lvt cascode set the output resistance, so it went from l=0.35 to l=0.7, and the sinks went from w=20 to w=10.

| Step | tt | ss_cold | ff_hot | ss_cold_low |
|---|---|---|---|---|
| none (schematic) | 56.44 dB | 55.06 dB | 56.05 dB | 57.59 dB |
| rcm replaced by the gate sense, sink nfet w=2.5 (schematic) | 63.51 dB | 63.42 dB | 61.15 dB | 64.88 dB |
| sink nfet w=3.5, sinks w=10, cascode l=0.7 (schematic) | 69.59 dB | 67.93 dB | 68.88 dB | 70.16 dB |
| the same, extracted | 70.00 dB | 68.26 dB | 69.34 dB | 70.33 dB |

Every op-amp row held at the four corners (UGF 189 MHz at ss_cold, phase margin 73.2 deg, CMFB margin 58.3 deg), and so did the wake-up rows (peak 124.8 mV at ss_cold_low). The supply power at tt fell from 22.0 to 21.2 mW. The filter did not hold, though: the ripple at the 5 MHz code rose to 1.45 dB at ss_cold and 1.08 dB at ss_cold_low, because the first-stage pole moved down and took damping from the integrators, as the sweep of rcm in an earlier note showed. rcm at 320 kOhm put back beside the gate sense brought ss_cold only to 1.28 dB (schematic). The whole-filter operating point also needed source stepping at ss_cold and ss_cold_low, about 40 s for each run of a code search. This attempt is therefore not merged. It meets the budget of the op-amp alone, so the row is not out of reach; it waits for leads and an operating-point hint sized to it.

For noise, `.noise` at ff_hot gave the pair 58% of the op-amp's input noise, the fold sources 30% (a third of it flicker) and the sinks 11.6%. On top of the gate sense, which frees the fold from being the second stage's replica, the pair was widened and the fold lengthened (schematic, ff_hot):

| Change | Noise | Result |
|---|---|---|
| gate sense alone | 3.93 nV/rtHz | |
| fold l=0.7 | 3.70 nV/rtHz | |
| and pair w=280 | 3.43 nV/rtHz | |
| and pair w=320 | 3.34 nV/rtHz | wake-up peak 185.6 mV at ss_cold |
| pair w=280, tail w=230 | 3.27 nV/rtHz | output common mode 27.9 mV off vcm at ff_hot |
| fold l=0.35, pair w=400 | 3.41 nV/rtHz | every row held on the schematic |

The last line, drawn and extracted, gave 3.39 nV/rtHz but its output common mode read 31.7 mV off vcm at ff_hot and its wake-up peak 152.1 mV at ss_cold_low. Once the pair has taken what it can, the rest comes from the pair's width and the fold's gm, and both add capacitance on the fold nodes and pl, which delays the fold at wake-up at the slow corners. The noise budget is out of reach after four attempts, and its row says so.

In the sign-off run after this change, with schematic ladders, the ripple at the 10 MHz code was 0.63 to 0.82 dB over the four corners and at most 0.66 dB over the mismatch samples, and the ripple at the 5 MHz code was 0.56 to 0.78 dB, where it was up to 0.89 dB.

## Two-finger ladder switches moved the 10 MHz code at ss_cold

When the ladders became four leaves with literal sizes for their layout, each switch first had two long fingers in a strip of its own. Both outer stripes of such a strip are source, so every leg node carried twice the diffusion of the sixteen-finger schematic switch (52.8 against 26.1 um2 a switch at 2500 Ohm). A leg that is on hangs its leg node on the summing node, so the summing-node capacitance at code 72 rose from 1.71 to 1.93 pF at ss_cold (`r2r` bench), and the tune search at ss_cold moved its 10 MHz pick from code 162 to 159, which has seven legs on, with 1.10 dB of ripple (schematic ladders). With the old junction areas on the same two-finger switches the pick stayed at 162, so the junctions alone moved it.

The out and dump switches of each leg now share one diffusion with the leg node's middle stripe between them, so each switch carries one and a half source stripes, as four fingers drawn apart would, at half the extracted device count. The pick at ss_cold went back to 162, at 0.89 dB on the schematic ladders.

## Extracted ladders raised the 10 MHz ripple at the slow corners

With the ladders extracted, the drain and source straps of each switch run side by side along its fingers and couple the summing node to the leg node, about 25 fF a switch at 2500 Ohm (326 fF on outp of one r2r_2500, 225 fF of it to the leg nodes). A leg that is off holds its node at the dump, so this coupling loads the summing node as the drain junctions do, and more so at the codes with few legs on. The larger summing-node load raises each integrator's noise gain and with it the phase error of the op-amp's finite bandwidth, most where the op-amp is slowest. At the 10 MHz code that the search picks, the ripple rose to 1.07 dB at ss_cold (code 162) and 0.95 dB at ss_cold_low (95), while the 5 MHz ripple at ff_hot fell from 0.78 to 0.64 dB.

The lead resistors carry the correction for that phase error, and the fast corner now had room, so they went to 1.2 times their value (72 to 138 Ohm). We compared 1.1 and 1.2 times over the codes around each 10 MHz pick, each code one `ac --at code=N` run on a copy of the deck cut after the response, with the ladders extracted:

| Leads | tt, codes 126 to 138 | ss_cold, codes 156 to 171 |
|---|---|---|
| 1.1 times | 0.59 to 0.86 dB | 0.63 to 1.12 dB, above 1 dB at 166, 167, 169, 170 and 171 |
| 1.2 times | 0.55 to 0.90 dB | 0.57 to 0.84 dB |

At 1.2 times the picks gave 0.83, 0.65, 0.71 and 0.65 dB at the 10 MHz code and 0.61 to 0.69 dB at the 5 MHz code over the four corners, and the wake-up at ss_cold_low kept its common-mode peak at 125 mV. The largest ripple over the scans is now at tt at the codes with the fewest legs on (128 and 130, 0.90 dB), where the larger lead overshoots.

## Loop margin of integrators 1 and 5 in place

The loops bench breaks each op-amp's loop inside the whole filter, between its core and its output pins, with Tian's probe. With the extracted op-amp cores and ladders and 108 Ohm leads on integrators 1 and 5, the least differential phase margin was 45.1 deg at tt, 46.9 at ss_cold, 45.2 at ff_hot and 44.3 at ss_cold_low, set at each corner by integrator 1 or 5 at code 191, which has the most legs on near the top of the range. Integrators 2 to 4 kept 57 deg or more.

Cause: the lead resistor, seen from the op-amp, puts a pole into the loop at 1/(2 pi R) of the integrating capacitor in series with the summing node's capacitance, and integrators 1 and 5 carry the largest integrating capacitors after integrator 3 with the input ladder or the output load beside them. The legs that are on add switch capacitance to the summing node, which lowers the feedback factor and the crossover but brings that pole into it.

Three attempts on those two leads, each run with `signoff sim signoff/chanfilter.toml loops` and `ac --samples 0` with the extracted cores and ladders:

| Leads of integrators 1 and 5 | Least margin, ss_cold_low | tt | ss_cold | ff_hot | 10 MHz ripple, ss_cold | tt |
|---|---|---|---|---|---|---|
| 129 Ohm (w=4 l=1.9, two in parallel) | 43.5 deg | 44.6 deg | | | 0.60 dB | 0.90 dB |
| 88 Ohm (w=4 l=0.9, two in parallel) | 44.7 deg | 45.6 deg | | | 0.82 dB | |
| 72 Ohm (w=4 l=1.38, three in parallel) | 45.1 deg | 46.0 deg | 47.7 deg | 46.2 deg | 0.91 dB | 0.65 dB |

The third is kept. It moves the 10 MHz ripple at ss_cold from 0.65 to 0.91 dB and at tt from 0.84 to 0.65 dB, and the 5 MHz ripple at ff_hot from 0.67 to 0.76 dB; the sign-off run gives the figures at every corner and over the mismatch samples.

## DC gain of the op-amp: fifth attempt not made

The gate-only first-stage sense of the fourth attempt reached 68.3 to 70.3 dB on the op-amp alone, but raised the 5 MHz ripple to 1.45 dB at ss_cold and needed source stepping at the slow corners. Its merge with leads and an operating-point hint sized to it was not attempted in this step. The leads of integrators 1 and 5 were just set by the in-place loop margin, which holds 45.1 deg at ss_cold_low with 0.1 deg to spare, and the sense changes the first stage's load and the op-amp's phase near the loops' crossover at 100 to 200 MHz. The merge therefore needs its own runs of the loops, ac and wake-up benches at every corner, and it should be made together with an op-amp change that makes the test stage stable, since both change the first stage. `opamp_dc_gain` stays pending with the fourth attempt's figures; the passband row is met.

## ready rose before the op-amps' tails were on

The reference detector's delay is a capacitor charged by the reference current, so `ready` rose about 0.2 us after `en` at ff_hot, while each op-amp's pair tail follows its gate through 300 kOhm about 0.3 us late at any current. The clamps therefore opened before the tails were on, and at code 255 the filter then oscillated until its op-amps had finished biasing (design review, L3).

Fix: the bias block carries a replica of one op-amp's ibias node and tail network at an eighth of the current (an eighth of the ramp capacitance, eight times the tail resistor), and a detector that releases `tailwait` once the replica's tail device carries 0.75 of the replica current; `ready` is now the NOR of the reference detector, `tailwait` and enb. The detector's reference is cut while `ready` is high. With the extracted op-amp cores and ladders, the wake-up bench reads the largest distance of any tail gate from its final voltage when `ready` rises as 0.11% at ss_cold and 0.94% at ff_hot, and the wake-up at ss_cold went from 1.45 to 1.79 us, since `ready` now rises 1.78 us after `en` there (`signoff sim signoff/chanfilter.toml wakeup`, before the reference change below). While `ready` is low, the op-amps, once biased, already drive their outputs through the clamp shorts: at ff_hot the first integrator's output reads about 100 mV across its short 0.4 us after `en`, and the filter's output 86 mV, because the summing-node short leaves a fraction of a millivolt at the op-amp's input. When `ready` opens the clamps the output steps by about 20 mV and settles within 0.2 us, and at ss_cold that step now sets the wake-up time (the wake-up deck's waveform at ff_hot, written out with `ready`, the tail detector and the first integrator; the datasheet's wake-up plot shows the steps at every corner).

## Active power over its budget at tt

With the tail replica the active power at tt read 22.019 mW against the budget of 22.0 mW (the specification's row is 24 mW). The reference resistor went from l=11.3 to l=11.35, which lowers the reference current and every op-amp's current by 0.8% (19.82 uA at tt); the power at tt then read 21.86 mW and the least in-place loop margin at ss_cold_low moved from 45.12 to 45.16 deg (`power` at tt and `loops` at ss_cold_low).

## The lowest MIM plate found no sense trunk under it

The op-amp's capacitors are cap_mim_m3_2 stacked down the cell, and each plate reaches its net through a via3 onto that net's met3 trunk in the gap below the capacitor. With the trunks spanning only their own tracks, the first drawing of the whole op-amp stopped at csense: its top-plate pad sat at -204.1 um, and the vsense trunk ended at -188.1 um (ibias at -185.7 um, vdd at -59.6 um), so no order of the six capacitors let every plate land.

Fix: the nets of capacitor plates take met3 trunks over the full height of the cell, placed before every other trunk. The cell stayed 52.3 um wide, and DRC, LVS (122 devices, 10 ports) and opamp_ugf passed on the extracted cell (`signoff run signoff/opamp.toml -j 2`).
## Ready detector never fired once the mirror was split into fingers

To draw the bias mirror common-centroid, xm3, xm4 and the five outputs went from one 32 um finger to eight 4 um fingers (nf=8, same W and L). The ready detector's pfet xmrp stayed a single 8 um finger, so its current no longer tracked xm4 by the designed quarter. On the schematic (`signoff sim signoff/bias.toml bias --schematic`) ready then rose 0.2 us later at tt and never within the 5 us run at ss_cold. xmrp is now drawn at nf=2, with the same 4 um finger as xm4, and ready rises at 1.28 us at tt and 1.76 us at ss_cold on the schematic, against 1.31 and 1.78 us before the split.

## Drawn tail replica delayed ready

The first drawing of the bias block kept the tail replica's 2.4 MOhm resistor as 48 segments of 53 um. Extracted, the chain carried 146 fF to the substrate along its length, so the replica's tail gate lagged by about 0.2 us more, and through the detector's slow approach to its threshold ready rose 0.4 to 0.7 us later than on the schematic, 2.45 us after en at ss_cold, which left no room in the 2.5 us wake-up. The replica needs only the op-amps' tail time constant, not their resistor ratio, so xrtr is now 600 kOhm (12 segments) and xmtr has a 6 um gate in place of 0.5 um. Extracted, ready rises 1.27 us after en at tt, 1.76 at ss_cold, 0.98 at ff_hot and 1.19 at ss_cold_low (`signoff sim` of the bias bench with the bias layout key, against 1.28, 1.76, 0.95 and 1.09 on the earlier schematic).

## Drawn op-amp raised the 10 MHz ripple at ss_cold

With the whole op-amp drawn, its extracted wiring grew from 1.2 to 2.4 pF, mostly where the capacitors' bottom plates and the resistor rows meet the trunks, and its loaded gain at 5 and 10 MHz fell 4 to 6%. The larger phase error of the integrators raised the ripple at the 10 MHz code to 1.13 dB at ss_cold (code 159, `signoff run signoff/chanfilter.toml` before this fix), against 1 dB. Integrator 3's lead, whose loop does not set the least margin, went from 72 Ohm to 92 Ohm (three w=4 l=2.14 pieces in parallel instead of three of l=1.38). At 108 Ohm (two pieces of l=1.38) the ripple at the 10 MHz code read 0.59 dB at ss_cold but 0.86 at tt, and up to 0.98 dB over the eight mismatch samples at tt. At 92 Ohm it read 0.84 dB at ss_cold and 0.74 at tt, and at most 0.86 dB over the samples at tt (`signoff sim` of the ac bench, samples only at tt). Raising the leads of integrators 1, 3 and 5 together to 108 Ohm gave 0.62 dB at ss_cold and was not kept, since integrator 1 sets the least loop margin.

## CI time doubled with the op-amp and the bias block drawn

With the whole op-amp and the bias block extracted, CI of a715f3e took 2532 s and 209.0 CPU-minutes on 8 cores, against 1185 s and 111.6 CPU-minutes with only the op-amp cores extracted, and over the budget of 30 minutes and 150 CPU-minutes. One extracted whole-filter AC run at tt took 210 s of user time against 138 s for the earlier netlist, run one beside the other. Removing the op-amps' 3,875 wiring capacitors, or replacing their 435 resistor segments by ideal resistors, shortened that run by under 5%, so the cause is not yet found. The row stays in `signoff/pending`.
