* one sky130_fd_pr__pfet_01v8, w 2 um, l 1 um
.subckt check_pfet_01v8_w2_l1 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8 w=2 l=1
.ends check_pfet_01v8_w2_l1
