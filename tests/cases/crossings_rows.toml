# rows for the crossing tests

[[spec]]
name = "energy"
figure = "comp_energy.energy_fj"
max = 150
unit = "fJ"
corners = ["tt"]

[[spec]]
name = "energy_stretch"
figure = "comp_energy.energy_fj"
max = 80
unit = "fJ"
corners = ["tt"]
stretch = true

[[spec]]
name = "offset_sigma"
figure = "comp_mismatch.offset_mv"
max = 8
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "gain"
figure = "comp_noise.gain"
min = 5
max = 20
