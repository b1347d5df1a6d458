# Two corners and three samples for tests/plots.test
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 66
unit = "dB"
cell = "ota"
at = {cload = "10p"}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2.5
unit = "mV"
cell = "ota"
samples = 3
statistic = "sigma"
at = {cload = "10p"}

[[spec]]
name = "yield_1v08"
figure = "loop.pass"
min = 0.95
cell = "ota"
samples = 3
statistic = "mean"
corners = ["tt", "ss_hot"]
at = {vdd = 1.08, cload = "10p"}

[[spec]]
name = "gain_74"
figure = "loop.gain_db"
min = 74
unit = "dB"
cell = "ota"
stretch = true
at = {cload = "10p"}
