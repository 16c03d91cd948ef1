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

[[spec]]
name = "f0"
about = "Centre frequency"
figure = "ac.f0_hz"
min = 26.0
max = 54.0
unit = "Hz"

[[spec]]
name = "power"
about = "Power"
figure = "ac.p_uw"
max = 1.2
unit = "uW"
corners = ["tt"]
stretch = true
