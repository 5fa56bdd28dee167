# Rows and corners for the datasheet table tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -20

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "settle_rise"
figure = "settle.t_rise"
max = 2.5
unit = "us"

[[spec]]
name = "settle_rise_stretch"
figure = "settle.t_rise"
max = 1.5
unit = "us"
stretch = true

[[spec]]
name = "iq_fast"
figure = "idle.iq_fast"
max = 16.0
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "offset_low"
figure = "offset.vos_low"
min = -12.0
max = 12.0
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "stability"
figure = "loop.pm"
min = 45.0
unit = "deg"
at = {cload = ["100p", "1n"]}
