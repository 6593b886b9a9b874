# Op-amp noise budget, attempt 4

Route: `.noise` at ff_hot gave the pair 58% of the input noise, the fold sources 30% and the sinks 11.6%. With the first-stage common mode sensed on gates (a diode on pl fed from the replica node, in place of rcm), the fold no longer has to be the second stage's replica, so the pair was widened and the fold lengthened.

Run: `signoff sim signoff/chanfilter.toml opamp_ac --schematic` at ff_hot for each step, then `opamp_ac` and `wakeup` at the four corners with the core redrawn and extracted.

| Change | Noise at ff_hot | Result |
|---|---|---|
| gate sense alone | 3.93 nV/rtHz | |
| fold l=0.7 | 3.70 nV/rtHz | |
| and pair w=280 | 3.43 nV/rtHz | |
| and pair w=320 | 3.34 nV/rtHz | wake-up peak 185.6 mV at ss_cold |
| pair w=280, tail w=230 | 3.27 nV/rtHz | output common mode 27.9 mV off vcm at ff_hot |
| fold l=0.35, pair w=400, extracted | 3.39 nV/rtHz | output common mode 31.7 mV off vcm at ff_hot, wake-up peak 152.1 mV at ss_cold_low |

Result: no candidate met 3.5 nV/rtHz with the other rows held. The remaining noise comes from the pair's width and the fold's gm, and both add capacitance on the fold nodes and pl, which delays the fold at wake-up at the slow corners.
