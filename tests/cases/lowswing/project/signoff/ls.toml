# tc low-swing configuration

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

# A listed cell with an entry of its own
[[cell]]
name = "tc_buf"

# A schematic-only cell
[[cell]]
name = "tc_sketch"
layout = ""

# A drawn low-swing driver
[[cell]]
name = "tc_lsdrv"
levels = {X = ["0.35", "vdd - 0.35"]}
