# Op-amp noise budget, attempt 1

Route: replica loads with bleed devices of one unit on the first-stage outputs (the first-cut op-amp).

Run: `signoff sim signoff/chanfilter.toml opamp_ac` at tt, ss_cold and ff_hot, schematic.

Result: input noise 4.29 to 4.41 nV/rtHz at 1 MHz against 3.5, DC gain 43.3 to 46.9 dB into 0.8 kOhm a side. `.noise` gave the bleed devices 21% of the noise at ff_hot, mostly flicker.
