# Every device size of risa_midscale, of the low-tap comparator and of the array's power-down
# switch, drawn alone by layout/devices.py and checked for DRC and LVS.
kind = "analog"
kit = "sky130"

[library]
cells = [
    "check_nfet_01v8_w0p42_l0p15",
    "check_nfet_01v8_w0p84_l0p15",
    "check_nfet_01v8_w0p42_l1",
    "check_nfet_01v8_w1_l0p5",
    "check_nfet_01v8_w2_l0p5",
    "check_nfet_01v8_w2_l1",
    "check_nfet_01v8_w8_l1",
    "check_pfet_01v8_w0p42_l0p15",
    "check_pfet_01v8_w0p84_l0p15",
    "check_nfet_01v8_w0p42_l0p18",
    "check_nfet_01v8_w0p84_l0p18",
    "check_pfet_01v8_w0p84_l0p18",
    "check_pfet_01v8_w2_l0p5",
    "check_pfet_01v8_w2_l1",
    "check_nfet_01v8_lvt_w2_l0p15",
    "check_pfet_01v8_lvt_w2_l0p35",
    "check_pfet_01v8_lvt_w25_l2",
    "check_res_high_po_w1p41_l21p5",
    "check_res_high_po_w0p69_l5p3",
    "check_cap_mim_m3_1_w10_l10",
    "check_pfet_01v8_lvt_w4_l1",
    "check_pfet_01v8_lvt_w6_l0p35_nf8",
]
layout = "build/layout/check/{cell}.gds"
schematic = "tests/cases/devices/{cell}.spice"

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
