kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "dnl"
figure = "sweep.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 30

[[spec]]
name = "model_agreement"
figure = "model.err_lsb"
max = 0.5
unit = "LSB"
corners = ["tt"]
reason = "a demonstration"
