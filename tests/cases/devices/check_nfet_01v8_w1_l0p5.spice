* one sky130_fd_pr__nfet_01v8, w 1 um, l 0.5 um
.subckt check_nfet_01v8_w1_l0p5 drain gate source body
xdevice drain gate source body sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends check_nfet_01v8_w1_l0p5
