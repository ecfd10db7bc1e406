# tc low-swing input check configuration

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

# Driven between 0.35 V and 0.85 V
[[cell]]
name = "tc_lsin"
levels = {A = ["0.35", "vdd - 0.35"]}

# Rail to rail
[[cell]]
name = "tc_rail"
