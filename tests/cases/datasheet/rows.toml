include = "none"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

# rows
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 9
unit = "dB"
about = "Gain"

[[spec]]
name = "noise"
figure = "ac.noise"
max = 40
stretch = true
unit = "nV/rtHz"
corners = ["tt", "slow"]
reason = "a reason of words"

[[spec]]
name = "agreement"
figure = "model.cutoff_error_pct"
max = 2
unit = "%"
about = "Model against transistors"
