* one sky130_fd_pr__pfet_01v8, w 0.42 um, l 0.15 um
.subckt check_pfet_01v8_w0p42_l0p15 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends check_pfet_01v8_w0p42_l0p15
