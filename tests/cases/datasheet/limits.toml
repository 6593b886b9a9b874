kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "rejection"
figure = "ac.rej2fc_db"
min = 38.0
unit = "dB"
about = "rejection at twice the cutoff, 5 MHz code"

[[spec]]
name = "noise"
figure = "noise.vn1m_nv"
max = 110.0
unit = "nV/rtHz"
about = "input-referred noise at 1 MHz, 5 MHz code"

[[spec]]
name = "passband"
figure = "ac.gain1m_db"
min = -1.0
max = 0.5
unit = "dB"
about = "gain at 1 MHz, 5 MHz code"

[[spec]]
name = "model_cutoff"
figure = "model.cutoff_err_pct"
max = 3.0
unit = "%"
about = "model cutoff against the transistor filter at the same corner and code"

[[spec]]
name = "pd_current"
figure = "pd.idd_ua"
max = 20.0
unit = "uA"
about = "power-down supply current, from a transient"
corners = ["ff_hot"]
reason = "set at the fast corner"

[[spec]]
name = "ripple"
figure = "ac.ripple_db"
max = 1.0
unit = "dB"
about = "passband ripple, 5 MHz code"
stretch = true

[[spec]]
name = "opamp_offset"
figure = "offset.vos_mv"
unit = "mV"
about = "op-amp input offset, untrimmed, fixed-seed mismatch"
stretch = true
samples = 2
statistic = "sigma"
