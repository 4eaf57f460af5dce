* one sky130_fd_pr__cap_mim_m3_1, w 10 um, l 10 um
.subckt check_cap_mim_m3_1_w10_l10 top bottom
xdevice top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends check_cap_mim_m3_1_w10_l10
