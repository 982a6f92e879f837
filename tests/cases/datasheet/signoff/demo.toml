include = "signoff/demo.limits.toml"

[library]
cells = ["amp", "bias"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "bias"
layout = "layout/bias.gds"

[[spec]]
name = "gain"
about = "Gain of amp | at 1 kHz"
figure = "dc.gain_db"
min = 40
unit = "dB"

[[bench]]
name = "tone"
deck = "benches/tone.sp"
post = "python3 -m sampler.post tone"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "a digital simulation"

[[bench]]
name = "model"
command = "python3 -m model.bench"
cell = ["amp", "bias"]

[[bench]]
name = "spare"
deck = "benches/spare.sp"
