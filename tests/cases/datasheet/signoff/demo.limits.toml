kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.35
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.25
temp = 0

[[spec]]
name = "sndr"
figure = "tone.sndr_db"
min = 48
unit = "dB"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 48
unit = "dB"
