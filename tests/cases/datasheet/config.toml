include = "tests/cases/datasheet/limits.toml"
name = "chanfilter"

[[cell]]
name = "opamp"
bench = "opamp_ac"
layout = "build/layout/opamp.gds"

[[cell]]
name = "bias"
bench = "bias"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "pd"
deck = "benches/pd.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "bias_start"
figure = "bias.start_us"
max = 1.0
unit = "us"
about = "reference current above half its design value after enable"

[[spec]]
name = "passband_mismatch"
figure = "ac.gain1m_db"
min = -1.0
max = 0.5
unit = "dB"
about = "gain at 1 MHz, 5 MHz code, every mismatch sample"
samples = 3
