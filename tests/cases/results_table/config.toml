include = "limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "gain"
about = "Gain"
figure = "ac.gain_db"
min = 40.0
unit = "dB"

[[spec]]
name = "ripple"
about = "Ripple"
figure = "ac.ripple_db"
max = 1.0
unit = "dB"
out_of_reach = [
  "doc/attempts/ripple_1.rst",
  "doc/attempts/ripple_2.rst",
  "doc/attempts/ripple_3.rst",
]

[[spec]]
name = "f0"
about = "Centre frequency"
figure = "ac.f0_hz"
min = 26.0
max = 54.0
unit = "Hz"

[[spec]]
name = "spread"
about = "Offset, mean and 3 sigma"
figure = "ac.offset_mv"
min = -12.0
max = 12.0
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "power"
about = "Power"
figure = "ac.p_uw"
max = 1.2
unit = "uW"
corners = ["tt"]
stretch = true
