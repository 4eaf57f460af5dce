* one sky130_fd_pr__pfet_01v8, w 2 um, l 0.5 um
.subckt check_pfet_01v8_w2_l0p5 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends check_pfet_01v8_w2_l0p5
