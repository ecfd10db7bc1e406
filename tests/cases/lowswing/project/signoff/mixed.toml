# tc low-swing configuration with two drivers of different levels

[library]
cells = ["tc_buf"]
layout = "cells/{cell}/{cell}.mag"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[cell]]
name = "tc_lsdrv"
levels = {X = ["0.35", "vdd - 0.35"]}

[[cell]]
name = "tc_lsdrv_b"
levels = {X = ["0.3", "vdd - 0.35"]}
