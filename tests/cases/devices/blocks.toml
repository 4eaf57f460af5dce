# Drawn risa blocks alone, checked for DRC and LVS against their flattened schematics.
kind = "analog"
kit = "sky130"

[library]
cells = [
    "risa_sampler", "risa_latch", "risa_mux", "risa_inverters", "risa_ladder", "risa_comparator_n",
    "risa_comparator_p", "risa_comparator_p_low",
]
layout = "build/layout/check/{cell}.gds"
schematic = "build/lvs/{cell}.spice"

[[cell]]
name = "risa_inverters"
schematic = "tests/cases/devices/risa_inverters.spice"

[[cell]]
name = "risa_ladder"
schematic = "tests/cases/devices/risa_ladder.spice"

# the converter's supply and temperature range
[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"
