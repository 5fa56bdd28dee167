include = "signoff/punbuf.toml"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 3.0
temp = 85
