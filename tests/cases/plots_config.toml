[[corner]]
name = "tt"
process = "tt"
vdd = 0.60
temp = 27
params = {vdd18 = 1.80}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.57
temp = 70
res = "high"
cap = "high"
params = {vdd18 = 1.71}

[[spec]]
name = "s21"
figure = "sparam.s21_db"
min = 8

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -7

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.5

[[spec]]
name = "iip3"
figure = "model.iip3_min_dbm"
min = -13
