# Op-amp noise budget, attempt 2

Route: pfet_01v8_lvt loads and second stage at L = 0.5, with long bleed devices.

Run: `signoff sim signoff/chanfilter.toml opamp_ac` and `ac` at the corners, schematic.

Result: input noise 3.47 to 3.89 nV/rtHz, but the DC gain fell to 36.9 to 38.5 dB, the filter's passband to -2.2 dB at ff_hot, and the output common mode moved 122 mV. Reverted.
