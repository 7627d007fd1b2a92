# corners for the crossing tests, laid out as the locked corners file

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vddd = 1.8 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.5
temp = 0
res = "high"
cap = "high"
params = { vddd = 1.62 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "low"
params = { vddd = 1.98 }

[[corner]]
name = "ff_hot_1v5"
process = "ff"
vdd = 1.5
temp = 85
res = "low"
cap = "low"
params = { vddd = 1.98 }
