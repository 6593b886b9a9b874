# gusty-chanfilter

A hard macro on SKY130: the I-channel channel-select filter of a 5.9 GHz V2X receive baseband. It is a fifth-order, 0.5 dB Chebyshev, fully differential active-RC leapfrog ladder with 0 dB passband gain and Rs = 10 kOhm, tuned to a -3 dB cutoff of 5.0 MHz (or 10 MHz) by one static 8-bit code that sets every integrator resistor through a differential R-2R ladder. Five two-stage op-amps with current-reusing feedforward compensation and no Miller capacitor do the integration, a constant-gm reference on res_high_po biases them, and between frames the whole filter is power-gated with every integrator clamped to common mode. It runs from 1.62 to 1.98 V over -40 to 125 C.

This revision is the first cut on transistors. Every block is a hand-written SPICE subcircuit, and every figure below comes from the schematic. The layout of the op-amp, the Python model and the datasheet are not built yet (see `signoff/pending`).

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

Each integrator is an op-amp with a MIM capacitor and a small poly lead resistor on each side. Node 2 is scaled down by 1.198 for noise. While `ready` is low the outputs and the summing nodes of every integrator are shorted P to N and tied to `vcm` through 1 MOhm, so wake-up starts from empty capacitors. `vcm` is VDD/2 from a 1.2 MOhm res_high_po divider with 10 pF of MIM decoupling.

| Block | File | Contents |
|---|---|---|
| chanfilter | circuits/chanfilter.spice | five integrators, eleven ladders, clamps and ties, code and enable inverters, vcm divider, estimated wire loads |
| opamp | circuits/opamp.spice, circuits/opamp_core.spice | the drawn core (every MOSFET) below a level that holds its resistors and MIM capacitors: lvt input pair with cascode, replica pfet loads, pfet second stage, lvt feedforward pair on the outputs, output CMFB, power-down devices |
| bias | circuits/bias.spice | beta multiplier on res_high_po, start-up behind an en-controlled device, five 20 uA outputs, ready detector |
| r2r | circuits/r2r.spice | one differential 8-bit R-2R ladder, two lvt switches a leg, terminating leg on the summing node |

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input at a common mode of VDD/2 |
| outp, outn | out | differential output, drives 10 kOhm differential and 1 pF a side |
| en | in | high: filter on; low: power-down |
| code0 to code7 | in | static cutoff code, code7 the MSB; every code from 0 to 255 is valid |
| vcm | out | VDD/2 reference of the macro, gates only |
| vdd, vss | supply | 1.62 to 1.98 V |

## Code map

The terminating leg of every ladder lands on the summing node, so code D passes (D + 1) / 256 of the ladder's full-scale current and the cutoff is close to proportional to D + 1. Every code leaves each summing node a DC path, so a code register that resets to 0 keeps the op-amps in their linear range (the `code0` bench). Code 0 is safe but not useful: its summing-node conductance is 85 times the signal conductance, so at tt the DC gain is -14.6 dB and the cutoff 52 kHz.

The summing-node conductance follows the bit pattern, so the map is not monotonic. At tt it falls by up to 1.25% at multiples of four from code 96 up, where bits 0 and 1 turn off, and its largest step between codes 45 and 180 is 3.3%. The decks therefore search it (bisection over codes 0 to 255, then eight codes each side).

The codes below come from `signoff sim signoff/chanfilter.toml tune --corner C` on the schematic.

| Corner | 5 MHz code | 10 MHz code |
|---|---|---|
| tt | 65 | 129 |
| ss_cold | 81 | 160 |
| ff_hot | 53 | 105 |
| ss_cold_low | 48 | 96 |

The crossings of the supply, temperature and passive ranges are recorded in `doc/crossings.md` by `make crossings`.

## Results

All figures come from the schematic, in the `signoff run signoff/chanfilter.toml` of this revision, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 125 C, passives low). The worst value is given with its corner.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| wake-up to 1% of final, 100 mV DC held | at most 2.5 us | 1.83 us | ss_cold |
| cutoff error of the best 5 MHz code | at most 3% | 0.51% | ff_hot |
| cutoff error of the best 10 MHz code | at most 3% | 0.11% | ff_hot |
| rejection at 2 fc | at least 38 dB | 43.9 dB | ff_hot |
| op-amp UGF into 2 pF differential | at least 120 MHz | 239 MHz | ss_cold |
| input-referred noise at 1 MHz | at most 110 nV/rtHz | 92.2 nV/rtHz | ff_hot |
| power-down supply current | at most 20 uA | 2.74 uA | ff_hot |
| active power | at most 24 mW | 16.8 mW | tt |
| 1 MHz tone after the enable edge | -1.0 to +0.5 dB | -0.39 dB | tt |
| gain at 1 MHz | -1.0 to +0.5 dB | -0.62 dB | ff_hot |
| op-amp phase margin | at least 45 deg | 68.1 deg | tt |
| CMFB phase margin, each loop | at least 45 deg | 59.4 deg | ss_cold |
| bias start after enable or supply ramp | at most 1 us | 0.052 us | ss_cold |
| out-of-band IIP3 (stretch) | at least 10 dBV | 33.2 dBV | tt |
| passband ripple (stretch) | at most 1 dB | 0.82 dB | ff_hot |
| op-amp offset, 16 mismatch samples (stretch) | none | 1.36 mV sigma | tt |
| model cutoff against the transistors | at most 3% | not built | |

The project adds rows of its own for the cases of the design review: vcm moves at most 6.1 mV at wake-up (limit 20), the output common mode ends within 23 mV of vcm (limit 50), and the op-amp keeps a gain of 74 at 5 MHz and 41 at 10 MHz into its ladder load (limits 30 and 15). Two op-amp budgets are missed and listed as pending: DC gain 43.3 dB into 0.8 kOhm a side against 60, and input noise 4.10 nV/rtHz at ff_hot against 3.5.

The whole filter also runs at 8 fixed-seed mismatch samples at tt, each with its own code search, and every sample must hold the limits of the passband, ripple and rejection rows and a cutoff within 3% of 5 MHz. In `signoff sim signoff/chanfilter.toml ac --corner tt --samples 8` every sample picked code 65 and held them, with the gain at 1 MHz from -0.68 to -0.30 dB and the cutoff from 4.993 to 5.011 MHz. The untrimmed output offset is printed as a sigma with no limit (12.0 mV). With the code pins at 0 the output common mode ends within 22 mV of vcm at the four corners (limit 50).

## Sign-off

The project needs `signoff`, the project's sign-off tool, installed on the machine (`signoff help`). It judges every row of the specification at every corner and prints a verdict on its last line. Only SIGNOFF PASS is signed off. This revision ends SIGNOFF OPEN: everything that fails is on `signoff/pending`, which CI prints.

## Getting started

Set up the test tools once, then run the typical-corner benches and the tests:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
PATH=$PWD/build/venv/bin:$PATH make typ test
```

The test command is `make test`. It runs the project's own tests: the measurement fragments of the benches against circuits of known answer, the noise-share script, and a check that the blocks contain only kit devices with junction areas.

| Target | Runs |
|---|---|
| `make typ` | tone, wake-up and the code map at tt |
| `make typ CODE=56` | the response at tt at that code |
| `make corners` | every bench at every corner, the ac figures at 8 mismatch samples and the op-amp offset at 16 |
| `make tune BW=10` | the code search for that bandwidth at each corner |
| `make check` | `signoff run` on each configuration, then `make test` |
| `make crossings` | each block's shortest bench and the filter benches at the four crossings, two runs at once, then `doc/crossings.md` |
| `make layout`, `extract`, `model`, `datasheet` | not built yet, they stop with an error |

`.ci/run` installs what it uses, prints the pending list, runs `signoff run` on each configuration and then `make test`. On 8 cores the whole CI run took 148 s in a clean clone, most of it in `signoff run`.

## Layout of the repository

| Path | Holds |
|---|---|
| circuits/ | one block a file |
| benches/ | ngspice decks, one a figure group, and their shared fragments |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | the project's own tests and their cases |
| doc/ | the design review table and the failure notes |
