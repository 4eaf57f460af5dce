# The slice kinds drawn alone as leaf cells, checked for DRC and LVS against their flattened schematics.
kind = "analog"
kit = "sky130"

[library]
cells = ["risa_slice_p", "risa_slice_n", "risa_slice_p_low", "risa_ladder"]
layout = "build/layout/{cell}.gds"
schematic = "build/lvs/{cell}.spice"

[[cell]]
name = "risa_ladder"
layout = "build/layout/check/risa_ladder.gds"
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
