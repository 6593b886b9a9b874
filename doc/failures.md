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
