[[corner]]
name = "tt"
process = "tt"
vdd = 0.60
temp = 27
params = {vdd18 = 1.80}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.63
temp = 0
res = "low"
cap = "low"
params = {vdd18 = 1.89}
