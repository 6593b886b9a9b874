# gusty-chanfilter

A hard macro on SKY130: the I-channel channel-select filter of a 5.9 GHz V2X receive baseband. It is a fifth-order, 0.5 dB Chebyshev, fully differential active-RC leapfrog ladder with 0 dB passband gain and Rs = 10 kOhm, tuned to a -3 dB cutoff of 5.0 MHz or 10 MHz by one static 8-bit code that sets every integrator resistor through a differential R-2R ladder. Five two-stage op-amps with current-reusing feedforward compensation and no Miller capacitor do the integration, a constant-gm reference on res_high_po biases them, and between frames the whole filter is power-gated with every integrator clamped to common mode. It runs from 1.62 to 1.98 V over -40 to 125 C.

Every block is a hand-written SPICE subcircuit. The op-amp (every device, its resistors and MIM capacitors included), the bias block and the four ladder leaves (one for each unit resistance of the eleven ladders) are drawn by klayout.db scripts and pass DRC and LVS, and every filter bench simulates their extracted netlists (capacitance only). The top level (integrating capacitors and leads, clamps and ties, code and enable inverters, vcm divider) is still simulated as a schematic with junction areas and estimated wire loads. A Python model, fitted at each corner to block runs on the same netlists, predicts the response, the noise and the code map, and agrees with the transistors' cutoff within 0.23% at the 5 MHz code and 0.70% at the 10 MHz code (the sign-off run named under Results, op-amps, bias block and ladders extracted). Both modes are held to the same rows at every corner. The datasheet (`doc/datasheet.md`) is generated from the sign-off run and the model.

## Block diagram

```
             en ──► bias ──► ibias1..5, ready          code0..7 ──► 8 inverters ──► codeb0..7
                                                        (all eleven ladders share the code)
 inp ─┐  ┌──────┐   ┌──────┐   ┌──────┐   ┌──────┐   ┌──────┐
 inn ─┴─►│ R-2R ├──►│ int1 ├─┬►│ int2 ├─┬►│ int3 ├─┬►│ int4 ├─┬►│ int5 ├─┬──► outp, outn
         │ in   │   │lossy │ │ │      │ │ │      │ │ │      │ │ │lossy │ │
         └──────┘   └──▲───┘ │ └──▲───┘ │ └──▲───┘ │ └──▲───┘ │ └──▲───┘ │
                       └─────┴────┴─────┴────┴─────┴────┴─────┴────┴─────┘
            every arrow is an R-2R ladder: forward couplings, back couplings, two dampings
```

Each integrator is an op-amp with a MIM capacitor and a small poly lead resistor on each side. Node 2 is scaled down by 1.198 for noise. While `ready` is low the outputs and the summing nodes of every integrator are shorted P to N and tied to `vcm` through 1 MOhm, so wake-up starts from empty capacitors. `ready` rises once the reference has passed half its current and a replica of one op-amp's ibias node and tail network has its tail on, 1.0 us after `en` at ff_hot and 1.8 us at ss_cold in the wake-up runs with the op-amps, the bias block and the ladders extracted. `vcm` is VDD/2 from a 1.2 MOhm res_high_po divider with 10 pF of MIM decoupling.

| Block | File | Contents |
|---|---|---|
| chanfilter | circuits/chanfilter.spice | five integrators, eleven ladders, clamps and ties, code and enable inverters, vcm divider, estimated wire loads of the top level |
| opamp | circuits/opamp.spice | one drawn leaf with every device, its res_high_po serpentines and cap_mim_m3_2 capacitors included: folded first stage (lvt nfet pair, pfet fold sources that replicate the second stage, lvt pfet cascodes, long nfet sinks), pfet second stage, lvt feedforward pair on the outputs with its tail mirrored from a two-thirds replica of the second stage, output CMFB, wake-up and power-down devices |
| bias | circuits/bias.spice | beta multiplier on res_high_po, start-up behind an en-controlled device, five 20 uA outputs, ready detector on the reference and on a replica of one op-amp's tail network |
| r2r | circuits/r2r.spice | four leaves `r2r_1136`, `r2r_2087`, `r2r_2500` and `r2r_2995`, each one differential 8-bit R-2R ladder at its unit resistance with literal sizes, two lvt switches a leg in one diffusion, terminating leg on the summing node |

## Pins

The Interface table of the datasheet gives what an integrator needs beyond the pins: the time from the enable edge to a valid output at every corner and crossing, the supply current in each mode, the source and load that the benches use, the source resistance of `vcm`, the area of each drawn cell and what is not yet measured or drawn.

`circuits/chanfilter.sym` is the xschem symbol of the macro, with these pins in the subcircuit's order. When netlisted it includes every block file, so an xschem top level gets the whole macro.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input at a common mode of VDD/2 |
| outp, outn | out | differential output, drives 10 kOhm differential and 1 pF a side |
| en | in | high: filter on; low: power-down. The wake-up times hold once `vcm` has settled after the supply rises (its divider's time constant is 3.0 us). If `en` rises with the supply, the wake-up takes longer than 2.5 us. |
| code0 to code7 | in | static cutoff code, code7 the MSB; valid codes 0 to 199, changed only while en is low |
| vcm | out | VDD/2 reference of the macro, gates only |
| vdd, vss | supply | 1.62 to 1.98 V |

## Code map

Valid codes are 0 to 199, and the code may change only while `en` is low. Code 199 lies 12% above the highest 10 MHz code found at any corner or crossing (177). The range bench wakes the filter at code 199 and at code 191, which has the most legs on near it, and steps its input by 10 mV, and the loops bench measures every integrator's loop margins at both codes (Results). Codes from 200 up are not judged: from the enable edge with 100 mV differential held, code 255 oscillated rail to rail at 14.6 MHz at ss_cold_low in the design review. A code change while the filter is on was not simulated; the legs that switch kick the summing nodes, and a code word whose bits do not change at one instant passes through other codes, which may lie above 199.

The terminating leg of every ladder lands on the summing node, so code D passes (D + 1) / 256 of the ladder's full-scale current and the cutoff is close to proportional to D + 1. Every code leaves each summing node a DC path, so a code register that resets to 0 keeps the op-amps in their linear range (the `code0` bench). Code 0 is safe but not useful: its summing-node conductance is 85 times the signal conductance, so at tt the DC gain is -14.6 dB and the cutoff 52 kHz.

The summing-node conductance follows the bit pattern, so the map is not monotonic. In the map of `make typ` at tt, run on a fresh clone of the previous revision with the op-amp cores and the ladders extracted (not rerun after this revision changed the leads of integrators 1 and 5 and the reference resistor), the cutoff falls from one code to the next at 13 codes between 45 and 180, all from 96 up, by up to 1.83% (127 to 128), and its largest step in that range is 2.97% (50 to 51), 2.11% (86 to 87) between the 5 and the 10 MHz codes (66 and 132). The decks therefore search it: bisection over codes 0 to 255, then eight codes each side, moved while the best code lies at an edge. Decks that need the 10 MHz code after their own 5 MHz search (ac, wakeup, noise) scan four codes each side of twice the 5 MHz code instead of bisecting again, since the 10 MHz code lies within a few codes of it at every corner.

Each ladder leg that is on hangs its switch channel on the summing node (about 0.37 pF for an extracted 2500 Ohm ladder at tt, from the model bench, beside about 1.04 pF that its switch drains and their straps hang there at every code), so the noise gain of each integrator, and with it the phase error from the op-amp's finite bandwidth, also follow the bit pattern. The lead resistors cancel that phase error, and they are sized for both modes. With the ladders extracted and the leads of integrators 1 and 5 at 72 Ohm, before the op-amp was drawn whole and integrator 3's lead went from 72 to 92 Ohm (failure notes), a scan of fixed codes (the decks' search and response fragments on the flattened netlist of the ac bench, before the reference resistor's last change) gave a ripple of 0.54 to 0.90 dB over codes 124 to 142 at tt, 0.56 to 0.96 dB over codes 150 to 169 at ss_cold and 0.59 to 0.80 dB over codes 98 to 116 at ff_hot, around the 10 MHz picks, and 0.53 to 0.80 dB over the codes within 10% of 5 MHz at those corners. At ss_cold codes 170 to 172 read 1.04 to 1.07 dB; their cutoffs, 10.5 to 10.65 MHz, lie more than 3% from 10 MHz, so no search picks them there.

The codes below come from the CI sign-off run of commit a715f3e, with the op-amps, the bias block and the ladders extracted. The 5 and 10 MHz codes are the picks of the tune bench's search on the transistors, and a code for the macro is taken from them. The model's picks from its own code map, on the model bench of the same run, are given beside them. The datasheet generates the same table from the run folder.

| Corner | 5 MHz code | Model's 5 MHz code | 10 MHz code | Model's 10 MHz code |
|---|---|---|---|---|
| tt | 66 | 65 | 132 | 131 |
| ss_cold | 81 | 81 | 159 | 161 |
| ff_hot | 53 | 53 | 106 | 106 |
| ss_cold_low | 48 | 47 | 95 | 96 |

A code holds the cutoff within 3% only near the temperature at which it was picked. A code picked at 27 C and held misses 3% at 125 C and can miss it at -40 C, so the code is picked again as the temperature moves.

The crossings of the supply, temperature and passive ranges are recorded in `doc/crossings.md` by `make crossings`.

## Op-amp

The op-amp is a fully differential two-stage amplifier with current-reusing feedforward compensation and no Miller capacitor. Its nfet_01v8_lvt input pair drains into fold nodes held up by pfet sources, and lvt pfet cascodes carry the signal down to the first-stage outputs d1p and d1n, so the pair keeps about 0.9 V across it at every corner. The fold sources are diode-connected for common mode through 80 kOhm and are the same device as the pfet second stage, which therefore runs at a fixed multiple of their current. The lvt feedforward pair, driven from the inputs, loads the second stage and carries its current. Its tail mirrors a two-thirds replica of the second stage, so the two track at every corner and through the wake-up, and the output CMFB trims that tail through the same node. The left-half-plane zero of the two paths sits on the first-stage pole.

The first-stage common-mode capacitors (ccm, d1 to pl) are 0.75 pF. For the differential signal pl is a virtual ground, so at 1.5 pF they loaded d1 as much as the compensation capacitors to vdd and cost about a fifth of the gain at 10 MHz. Halving them raised the loaded gain at 10 MHz from 58.5 to 70.9 at tt with no current. In the op-amp's own inverting test stage, where the input common mode follows the output common mode through the feedback resistors, the output common mode then holds a limit cycle of up to 40 mV peak to peak (ff_hot), which the `opamp_ocm_err` row reports and `signoff/pending` lists. In the filter the common modes stay steady (failure notes).

The op-amp is drawn whole by `layout/opamp.py` (`make layout`) as one leaf, 52.3 by 208.0 um (10,879 um2). The transistors sit in rows of guard-ringed devices mirrored about one axis, the input pair as a common-centroid quad (ABBA over BAAB) with dummy poly, with one met2 track for each net in the channel of each row and met3 trunks between the rows. The resistors lie below the transistor rows as vertical res_high_po segments, all 0.35 by 6.245 um, joined head to head in met2 with a dummy segment at each end of every array: rtail in 41 segments, and the two matched pairs (rcm, 11 segments each, and rsense, 9 each) interleaved segment by segment. Every segment adds the resistance of its two heads, about 1.6 kOhm beside its 6.1 kOhm body, so the subcircuit writes each resistor as its drawn segments, under the kit's name res_high_po_0p35 (res_high_po at w = 0.35 um) that Magic extracts, and each total stays within 0.3% of the earlier single resistor. The six MIM capacitors (cbias and csense 50 by 60.5 um, ccomp 50 by 20.5 um, ccm 50 by 7.2 um) are cap_mim_m3_2, met4 to met5, over the transistor rows. capm would have to keep 1.34 um from the rows' met3 trunks, which left only about 5,800 um2 clear (design review, L7). Each bottom plate is on the quieter node (vss, vdd or pl), and each w and l in the subcircuit is the drawn one. The pairs of ccomp and ccm are stacked one above the other, not mirrored about the axis. Extracted, the op-amp holds 415 devices (322 MOSFET fingers, 87 resistor segments, 6 capacitors) and 2.4 pF of wiring capacitance, against 1.2 pF for the core alone, which cost 4 to 6% of its loaded gain at 5 and 10 MHz. `doc/opamp_layout.png` is rendered from the GDS by `make layout_png`, and `doc/opamp_op.md` gives every device's current, gm/Id and Vds less Vdsat at each corner (generated by `doc/opamp_op.py` on the schematic).

![op-amp layout](doc/opamp_layout.png)

## Bias

The bias block is drawn by `layout/bias.py` from its subcircuit. The beta multiplier's pfet mirror (xm3 and xm4, in 4 um fingers) is common-centroid, with halves of the outputs xmo1 and xmo2 on either side of it and xmo3 to xmo5 centred on it in the row above. xm1 sits in the middle of its four unit copies. Each resistor is a chain of vertical res_high_po segments of one width with a dummy at each end, and the detector's capacitors are cap_mim_m3_2 in a row of their own. The cell is a loose first cut, 116.4 by 205.4 um (23,904 um2), larger than the op-amp. `signoff/bias.toml` holds the extracted block alone to its start-up time (at most 0.5 us, the bias share of the wake-up) and its reference current (9 to 48 uA, which a factor of two at the slow or the fast corner leaves) at every corner.

![bias layout](doc/bias_layout.png)

## Area

The areas of the drawn cells are those that LVS prints (`signoff/opamp.toml`, `signoff/bias.toml`, `signoff/r2r.toml`). The integrators' capacitors and the vcm decoupling are not drawn; their areas are those of their MIM plates. The sum leaves out the top level (clamps and ties, code and enable inverters, leads, vcm divider), the gaps between blocks and the wiring, so the macro will be larger than 0.28 mm2.

| Part | Size (um) | Area (um2) | Count | Total (um2) |
|---|---|---|---|---|
| opamp | 52.3 x 208.0 | 10,879 | 5 | 54,395 |
| bias | 116.4 x 205.4 | 23,904 | 1 | 23,904 |
| r2r_1136 | 146.3 x 123.1 | 18,021 | 1 | 18,021 |
| r2r_2087 | 109.9 x 143.3 | 15,743 | 2 | 31,486 |
| r2r_2500 | 109.9 x 132.8 | 14,594 | 6 | 87,564 |
| r2r_2995 | 109.9 x 126.1 | 13,848 | 2 | 27,696 |
| integrating capacitors, not drawn | 45.4 to 65.3 square | 2,058 to 4,262 | 10 | 28,185 |
| vcm decoupling, not drawn | 70.6 x 70.6 | 4,979 | 1 | 4,979 |
| sum | | | | 276,230 |

## Ladders

Each of the eleven ladders is one of four leaf subcircuits, `r2r_1136`, `r2r_2087`, `r2r_2500` and `r2r_2995`, named by its unit resistance. Their sizes are literal, with the sizing equations written beside them, and the filter, the ladder bench and the model's passives run call them by name, so that each leaf carries its own layout. Every resistor is res_high_po at 1.41 um. Every switch is nfet_01v8_lvt at 0.15 um with a width of 4e5 / runit um, so its on-resistance is the same share of 2R in every leaf. The gates are static, so each switch has two long fingers (four at 1136 Ohm), because every extracted finger costs a device in each filter run. The out and dump switches of a leg share one diffusion with the leg node's stripe between them, which keeps the leg node's junction, and with it the summing node's load when the leg is on, near that of the earlier schematic (failure notes).

`layout/r2r.py` draws each leaf from its subcircuit with one placement table (`make layout`). Each leg has a column: its series resistor on top, its leg resistor below, and its switch pair in a guard ring on vss at the bottom. The columns run P7 N7 N6 P6 and so on, so that a gradient moves both halves alike, and the centroids of the two halves lie within a ninth of a column pitch of each other in the leg row and a seventh in the series row. Every resistor is vertical at one width, and each resistor row ends in a dummy at both sides with both heads on vss. The summing nodes and the dump run on met2 below the switches.

| Leaf | Size (um) | MOSFETs, extracted | Resistors (dummies) | Capacitance on outp (to vss) |
|---|---|---|---|---|
| r2r_1136 | 146.3 x 123.1 | 144 | 36 (4) | 694 fF (20.7 fF) |
| r2r_2087 | 109.9 x 143.3 | 72 | 36 (4) | 385 fF (16.5 fF) |
| r2r_2500 | 109.9 x 132.8 | 72 | 36 (4) | 326 fF (15.9 fF) |
| r2r_2995 | 109.9 x 126.1 | 72 | 36 (4) | 275 fF (15.5 fF) |

The capacitance is the sum of the extracted capacitors on outp in `build/extracted/` (`make extract`). Most of it couples the summing node to the leg nodes along the switch fingers, which loads the summing node through every leg that is off. With that load the lead resistors went to 1.2 times their earlier value (failure notes).

![ladder layout, 2500 Ohm units](doc/r2r_layout.png)

## Model

The Python model (`model/`, numpy and scipy) solves the nodal equations of the whole differential filter, with the specification's capacitors, the node scaling, the lead resistors, the estimated wire loads of the op-amp outputs and the bench's 50 Ohm source and 10 kOhm load. Each ladder half is its exact three-terminal network at the code (in, summing node, dump), reduced from its series resistors, legs, terminating leg and switches, so the summing-node conductance and the input resistance follow the bit pattern. Each op-amp is a Norton stage, Gm(s) = gm0 / (1 + s / 2 pi fp) into go + s co, which drives its own ladders and capacitor. The resistor noise of every ladder half enters as 4kT times its terminal conductance matrix, and each op-amp's input noise enters its Norton stage.

The op-amp is fitted from two loaded runs (0.8 and 1.6 kOhm a side, 2 pF differential), whose complex gains give go + s co and Gm(s) at each frequency. gm0 is taken at 1 kHz and the pole is fitted to Gm over 1 to 12 MHz. The in-band GBW into 0.8 kOhm is therefore 458 to 1165 MHz where the UGF of the open loop is 206 to 351 MHz, and a model on the UGF would read the cutoff several percent low.

The model bench (`model`, a command bench of `signoff/chanfilter.toml`) runs at each corner, through the corner's models and the listed cells (the extracted op-amp, bias block and ladder leaves):

- the op-amp into the two loads, for gm0, fp, go, co, its offset and its noise spectrum;
- one extracted r2r_2500 leaf at codes 128 and 127 and one C1 capacitor, for the resistor spread, the switch resistance, the switch capacitance and the capacitor spread;
- the whole filter on transistors at the codes that the model picks for 5 and 10 MHz.

Each ladder half loads its summing node with its switch capacitance, a fixed part for the drains and a part for each leg that is on, read from the ladder's summing-node susceptance at 10 MHz at codes 128 (two legs on) and 127 (eight) and scaled as 1/runit, since the switch width is. The leaf is extracted, so these figures hold the coupling of its switch straps and its summing-node bus as drawn. Each op-amp input draws cin to ground and couples through cx (the feedforward pair's gate to drain) to the opposite output, both fitted from the input current under the two loads over 1 to 12 MHz.

It prints `model.cutoff_err_pct` and `model.cutoff10_err_pct`, the model's cutoff against the transistors' at each code, beside the model's parameters and its gain, ripple, rejection and noise, and writes the response, noise spectrum and code map to `model.json` in its run folder. `make model CORNER=ss` runs it at ss_cold (tt and ff name tt and ff_hot) and prints a report. With ideal op-amps and ladders at the prototype's values (input resistor Rs / 2) the model gives -0.388 dB at 1 MHz, 0.500 dB of ripple, 44.89 dB at 2 fc and a cutoff of 5.002 MHz.

The figures below come from the model bench of the CI run of commit df7a003, with the op-amp core and the ladder leaves extracted and the bias block as a schematic; they were not written again from the run named under Results, whose model figures the datasheet gives. The transistor cutoffs are from the whole filter at the model's codes.

| Corner | 5 MHz code | Model fc (MHz) | Transistor fc (MHz) | Error (%) | 10 MHz code | Model fc (MHz) | Transistor fc (MHz) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 65 | 4.973 | 4.971 | 0.05 | 132 | 10.00 | 9.958 | 0.46 |
| ss_cold | 81 | 4.994 | 4.988 | 0.13 | 162 | 9.981 | 9.923 | 0.59 |
| ff_hot | 53 | 5.017 | 5.027 | 0.19 | 106 | 9.931 | 9.924 | 0.07 |
| ss_cold_low | 47 | 4.987 | 4.978 | 0.18 | 95 | 10.01 | 9.987 | 0.25 |

| Corner | A0 into 0.8 kOhm (dB) | In-band GBW (MHz) | Resistor scale | Capacitor scale | Switch (Ohm) | Switch drains (fF) | Per leg on (fF) | cin (fF) | cx (fF) | Model noise at 1 MHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 56.3 | 731 | 1.000 | 1.000 | 19.2 | 1036 | 370 | 1808 | 55 | 60.0 |
| ss_cold | 54.8 | 458 | 1.098 | 1.119 | 80.0 | 1072 | 370 | 1631 | 54 | 54.7 |
| ff_hot | 56.0 | 1165 | 0.910 | 0.887 | 14.6 | 991 | 358 | 2067 | 57 | 89.9 |
| ss_cold_low | 57.3 | 1045 | 0.824 | 0.887 | 80.0 | 1069 | 369 | 1758 | 54 | 55.8 |

Without the switch and input capacitances the model missed the transistors by -1.88% at tt code 127 (eight legs on) and by less at codes with few legs on. With them, over codes 126 to 132 at tt, its error stayed within +0.19 to +0.46% (schematic ladders; this scan was not run again with the ladders extracted). The model reads the 10 MHz cutoff 0.07 to 0.59% high at every corner, a common offset that is left in place. Its ripple at the 5 MHz code is within 0.05 dB of the transistors' (0.71 against 0.67 dB at ff_hot).

The noise follows the bit pattern, so the model and the transistors are compared at one code. The table below takes the code that the noise bench searched in the CI sign-off run of commit df7a003 and gives its `.noise` figure on the transistors beside the model's noise at that code (`model.report.noise_at_code`, from the parameters that the model bench of the same run fitted). The noise column of the table above is the model's at its own code, which is 47 at ss_cold_low, where the model reads 55.8 nV/rtHz.

| Corner | Code | Transistors at 1 MHz (nV/rtHz) | Model at 1 MHz (nV/rtHz) |
|---|---|---|---|
| tt | 65 | 60.0 | 60.0 |
| ss_cold | 81 | 54.8 | 54.8 |
| ff_hot | 53 | 89.6 | 90.0 |
| ss_cold_low | 48 | 73.6 | 73.2 |

## Results

The figures come from `.ci/run` in a clean clone of commit a715f3e, which ran `signoff run` on `signoff/bias.toml`, `signoff/chanfilter.toml`, `signoff/opamp.toml` and `signoff/r2r.toml`, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 125 C, passives low) and ss_cold_low (1.62 V, -40 C, passives low). Every filter bench simulates the five op-amps, the bias block and the eleven ladders extracted from their layouts (capacitance only), with the top level as a schematic; the op-amp benches simulate the extracted op-amp and bias block. signoff words these rows as met on the schematic all the same. The worst value is given with its corner. It is the value with the least margin to the row's limit (negative past it), and for a row with both limits the value with the least margin to either bound, as in the datasheet.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| wake-up to 1% of final, 100 mV DC held | at most 2.5 us | 1.77 us | ss_cold |
| cutoff error of the best 5 MHz code | at most 3% | 0.33% | tt |
| cutoff error of the best 10 MHz code | at most 3% | 0.67% | ff_hot |
| rejection at 2 fc | at least 38 dB | 44.2 dB | tt |
| op-amp UGF into 2 pF differential | at least 120 MHz | 201 MHz | ss_cold |
| input-referred noise at 1 MHz | at most 110 nV/rtHz | 89.6 nV/rtHz | ff_hot |
| power-down supply current | at most 20 uA | 2.74 uA | ff_hot |
| active power, with the input at rest | at most 24 mW | 21.9 mW | tt |
| 1 MHz tone after the enable edge | -1.0 to +0.5 dB | -0.103 dB | tt |
| gain at 1 MHz | -1.0 to +0.5 dB | -0.071 dB | ss_cold |
| op-amp phase margin | at least 45 deg | 63.1 deg | ss_cold_low |
| CMFB phase margin, each loop | at least 45 deg | 72.4 deg | ss_cold |
| bias start after enable or supply ramp | at most 1 us | 0.124 us | ss_cold_low |
| out-of-band IIP3 (stretch) | at least 10 dBV | 30.7 dBV | tt |
| passband ripple (stretch) | at most 1 dB | 0.66 dB | tt |
| op-amp offset, 16 mismatch samples (stretch) | none | 1.18 mV sigma | tt |
| model cutoff against the transistors | at most 3% | 0.23% | ss_cold_low |

The 10 MHz mode is held to the same rows by the project, at the code that the tune deck's search picks for 10 MHz (wake-up, noise and the common-mode peak at the code that their decks' scan picks):

| Row | Limit | Worst | Corner |
|---|---|---|---|
| passband ripple | at most 1 dB | 0.84 dB | ss_cold |
| gain at 1 MHz | -1.0 to +0.5 dB | +0.26 dB | ss_cold |
| rejection at 2 fc | at least 38 dB | 43.0 dB | ss_cold |
| wake-up to 1% of final, 100 mV DC held | at most 2.5 us | 1.77 us | ss_cold |
| integrator common-mode peak at wake-up | at most 150 mV | 125 mV | ss_cold_low |
| input-referred noise at 1 MHz | at most 110 nV/rtHz | 54.7 nV/rtHz | ff_hot |
| model cutoff against the transistors, at the model's own code | at most 1% | 0.70% | ss_cold |

With the input at rest, active power is 21.9 mW at tt, 12.0 mW at ss_cold, 19.5 mW at ss_cold_low and 44.5 mW at ff_hot, where the constant-gm reference raises every current about 1.85 times. The specification's row holds at tt only; the other corners are printed for sizing the supply. The supply current rises with the output swing. At tt, a 1 V peak differential tone at 1 MHz takes the power above 24 mW.

The input-referred noise at 1 MHz at ff_hot, the worst corner, is 89.6 nV/rtHz at code 53 with the op-amps, the bias block and the ladders extracted, against the limit of 110. The noise follows the bit pattern as the ripple does, so the noise deck also reads the codes each side of its pick: the worst of the three is 99.2 nV/rtHz at ff_hot (the project's noise_near row, limit 110).

The drawn op-amp alone (`signoff/opamp.toml`) passes DRC, LVS and its UGF row at tt, ss_cold and ff_hot, and ends SIGNOFF PASS. The drawn bias block alone (`signoff/bias.toml`) passes DRC, LVS, its start-up row (at most 0.13 us) and its reference-current row (12.2 to 36.7 uA) at every corner, and ends SIGNOFF PASS. The four drawn ladder leaves (`signoff/r2r.toml`) pass DRC and LVS, and the differential summing-node current of each extracted leaf at codes 127 and 255 for 1 V in lies within -9.7% (ss_cold, passives high) and +10.3% (ff_hot, passives low) of (D + 1) / (256 runit), against the project's bound of 15%, which holds the spread of res_high_po over those three corners; it ends SIGNOFF PASS. The spread is wider at other corners: the ladder bench of the filter configuration at the crossings (`build/crossings/*/r2r.log`, not a row) read -16.5% at code 255 at ss, 1.62 V, 125 C with passives high and +20.1% at ss_cold_low. The filter's code search takes up that spread, and its cutoff rows hold at every corner and crossing.

Four planted faults, each a patch that signoff applies to a copy, are caught in CI. Crossed inputs on the ladder from node 3 back into node 2 fail the passband row (+21.8 to +26.1 dB). The pair tail of the op-amp entered at a tenth of its width fails the op-amp's gain at 5 MHz (3.14 to 17.3 against 30); on the model bench at tt, before the ccm change, it moved the fitted A0 from 56.4 to 33.2 dB, the in-band GBW from 602 to 34 MHz and the model's 5 MHz code from 65 to 79. A short between the fold nodes of the drawn op-amp fails LVS. The drain straps of one leg's out switch moved onto the other half's summing-node track fail LVS on each of the four ladder leaves.

The project adds rows of its own for the cases of the design review. Met at every corner: vcm moves at most 11.0 mV at wake-up (limit 20), no integrator's output common mode leaves vcm by more than 131 mV from the enable edge on (limit 150), the output common mode ends within 20.7 mV of vcm after wake-up and within 19.2 mV at code 0 (limit 50), the op-amp's pair keeps at least 916 mV across it (limit 350), the op-amp keeps a gain of 84 at 5 MHz and 42 at 10 MHz into its ladder load (limits 30 and 15), and every pair tail gate is within 0.85% of its final voltage when `ready` rises (limit 2%). Five op-amp rows are missed and listed as pending:
- DC gain 54.4 dB into 0.8 kOhm a side against 60. A fourth attempt met it on the op-amp alone but raised the filter's ripple to 1.45 dB, so it is not merged; the fifth, that merge with leads sized to it, was not made (failure notes).
- Input noise 4.00 nV/rtHz at ff_hot against 3.5, out of reach after four attempts (`doc/attempts/`).
- The op-amp's inverting test stage (2.5 kOhm in and back, 2 pF) oscillates differentially near 100 to 130 MHz at tt, ff_hot and ss_cold_low: its phase margin by Tian's probe is -9.7 deg at ss_cold_low against 45, and a 10 mV step leaves 290 mV pp of ringing at ff_hot against 1 mV. Three attempts on the op-amp either missed the margin or the gain rows at 5 and 10 MHz (`doc/attempts/`). The output common mode of that stage, 28.5 mV off vcm at ff_hot against 25, is the oscillation's second harmonic. The filter's own loops are stable with margin (below).

The whole filter also runs at 8 fixed-seed mismatch samples at tt. Each sample searches its 5 MHz code and scans for its 10 MHz code, and every sample held the limits of the passband, ripple and rejection rows at the 5 MHz code, the ripple and rejection rows at the 10 MHz code, a cutoff within 3% of both targets and an output common mode within 50 mV of vcm. The samples run with the op-amps, the bias block and the ladders extracted. At the 5 MHz code the gain at 1 MHz came nearest its bounds at +0.051 dB, the cutoff at 5.036 MHz, the ripple at 0.82 dB and the rejection at 44.2 dB; at the 10 MHz code the ripple reached 0.86 dB, the rejection 43.4 dB and the cutoff 9.964 MHz. The output common mode stayed within 23.3 mV of vcm. The untrimmed output offset is 13.0 mV sigma, against 6.2 mV before the op-amp and the bias block were drawn; no row judges it.

### Stability and code range

The loops bench breaks each of the five op-amps' loops inside the whole filter, between the op-amp's MOSFETs and its output pins, with Tian's probe (one voltage and one current injection, differential and common mode), at the 5 and 10 MHz codes of its search, at code 199, the top of the valid range, and at code 191, which has the most legs on near it. The range bench wakes the filter at codes 199 and 191 with 100 mV DC held and steps its input by 10 mV at 3 us. Both are project rows of the same `.ci/run`, with the op-amps, the bias block and the ladders extracted:

| Row | Limit | Worst | Corner | Set by |
|---|---|---|---|---|
| least differential phase margin in place | at least 45 deg | 46.3 deg | ss_cold_low | integrator 1, code 191 |
| least differential gain margin in place | at least 10 dB | 33.2 dB | ss_cold_low | integrator 2, 5 MHz code |
| least common-mode phase margin in place | at least 45 deg | 72.1 deg | ss_cold_low | integrator 5, 10 MHz code |
| wake-up at code 199 | at most 2.5 us | 1.77 us | ss_cold | |
| wake-up at code 191 | at most 2.5 us | 1.77 us | ss_cold | |
| ringing 1 to 1.5 us after a 10 mV step, code 199 | at most 1 mV pp | 0.0033 mV | ss_cold | |
| ringing 1 to 1.5 us after a 10 mV step, code 191 | at most 1 mV pp | 0.0050 mV | ss_cold | |

The least phase margins at the other corners are 47.2 deg at tt, 48.9 at ss_cold and 47.5 at ff_hot, each at integrator 1 and code 191. A gain margin marked in the bench's log as a bound is the margin at 10 GHz, the top of the sweep, where the phase has not reached -180 deg.

The crossings of the specification's ranges are recorded in `doc/crossings.md` by `make crossings`. They were not rerun after the last two revisions changed the leads of integrators 1, 3 and 5, added the tail replica to the bias block, lengthened its reference resistor and drew the op-amp whole and the bias block, so the figures of this paragraph are from an earlier revision, run with the op-amp cores and the ladders extracted (its 36 runs by the target's own commands, six at once instead of two). Every row held there but the two op-amp budgets (DC gain and input noise). The op-amp's test-stage common mode read at most 21.3 mV there. The wake-up common-mode peak reads 125 mV at ss_cold_low and 120 mV at ff, 1.98 V, -40 C with passives high, the ripple at the 10 MHz code at most 0.65 dB, the 5 MHz cutoff error at most 0.62%, and the highest 10 MHz code is 177 (ss, 1.62 V, 125 C, passives high).

## Sign-off

The project needs `signoff`, the project's sign-off tool, installed on the machine (`signoff help`). It judges every row of the specification at every corner and prints a verdict on its last line. Only SIGNOFF PASS is signed off. In this revision `signoff/chanfilter.toml` ends SIGNOFF OPEN, since everything that fails is on `signoff/pending`, which CI prints, and `signoff/bias.toml`, `signoff/opamp.toml` and `signoff/r2r.toml` end SIGNOFF PASS.

## Getting started

Set up the test tools once, then run the typical-corner benches and the tests:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
PATH=$PWD/build/venv/bin:$PATH make typ test
```

On a fresh clone of commit df7a003 with an empty HOME the set-up took 16 s and `make typ test` 880 s, most of it in the code map of codes 0 to 255. Every target that simulates draws the op-amp, the bias block and the ladder leaves first when their GDS is missing or older than their script or netlist.

The test command is `make test`. It runs the project's own tests: the measurement fragments of the benches against circuits of known answer, the model (ladder two-port, op-amp fit, prototype, cutoff extraction and its files), the noise-share, crossings, operating-point and datasheet scripts, the xschem symbol, the layout script's placement and netlist reading, and a check that the blocks contain only kit devices with junction areas.

| Target | Runs |
|---|---|
| `make typ` | tone, wake-up and the code map at tt |
| `make typ CODE=56` | the response at tt at that code |
| `make corners` | every bench at every corner, the ac figures at 8 mismatch samples and the op-amp offset at 16 |
| `make tune BW=10` | the code search for that bandwidth at each corner |
| `make check` | `signoff run` on each configuration, then `make test` |
| `make crossings` | each block's shortest bench and the filter benches at the four crossings, two runs at once, then `doc/crossings.md` |
| `make layout` | draws the op-amp, the bias block and the four ladder leaves to build/layout/ |
| `make extract` | `signoff extract` of every drawn cell to build/extracted/ |
| `make layout_png` | renders doc/opamp_layout.png, doc/bias_layout.png and doc/r2r_layout.png from the GDS |
| `make datasheet` | `doc/datasheet.py` on the run folder build/signoff/chanfilter, writing doc/datasheet.md and its plots |
| `make model CORNER=ss` | the model bench at ss_cold (tt, ff for ff_hot, or a corner's own name) and the model's report beside the transistor figures |

`.ci/run` installs what it uses, draws the op-amp, the bias block and the ladder leaves, prints the pending list, runs `signoff run -j 8` on each configuration, writes the datasheet and then runs `make test`. On 8 cores a CI run of commit a715f3e in a clean clone with an empty HOME took 2532 s and 209.0 CPU-minutes of user time (2.8 of system time), 2297 s and 201.9 CPU-minutes of it in `signoff/chanfilter.toml`. That is over the project's budget of 30 minutes and 150 CPU-minutes, and `signoff/pending` lists it; the same benches took 1185 s and 111.6 CPU-minutes with only the op-amp cores and the ladders extracted. A 2-core machine would need about 1 h 45 min. Of the filter's share, estimated from each run folder's first and last file times, the ac bench with its mismatch samples took about 37 minutes, the loops bench 35, noise 30, wakeup 21, range 15, tune 14, iip3 10, power 10, tone 6 and the rest under 5 each. One extracted filter netlist holds 2,598 MOSFETs and 10,660 elements, 7,130 of them wiring capacitors (2,537 and 7,258 before the op-amp and the bias block were drawn), counted from the cells' netlist of the ac bench and the filter's subcircuit. One extracted whole-filter AC run at tt peaks at 2.08 GB resident (`/usr/bin/time -v` on the flattened deck of one `signoff run` of the ac bench, before integrator 3's lead changed), so the eight runs at once of `-j 8` stay under 17 GB of the machine's 24, below the 20 GB that the project allows. The same measure on the ac deck of the earlier CI run (commit df7a003) read 2.01 GB, not the 1.48 GB quoted before.

## Layout of the repository

| Path | Holds |
|---|---|
| circuits/ | one block a file, and the xschem symbol of the macro |
| layout/ | the layout scripts of the op-amp, the bias block and the ladder leaves, and their renderer |
| benches/ | ngspice decks, one a figure group, and their shared fragments |
| signoff/ | the three configurations, the locked limits copies and the pending list |
| model/ | the Python model, its bench driver and its report |
| tests/ | the project's own tests and their cases, and the planted-fault patches |
| doc/ | the design review table, the failure notes, the crossings record and the op-amp operating points with their generators, the datasheet generator, the layout pictures |
