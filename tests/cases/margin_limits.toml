# Limits for the margin plot's tests
[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 2.0
unit = "pJ/bit"

[[spec]]
name = "ber"
figure = "lane.ber_log10"
max = -12
stretch = true
