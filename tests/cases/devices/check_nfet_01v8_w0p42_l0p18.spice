* one sky130_fd_pr__nfet_01v8, w 0.42 um, l 0.18 um
.subckt check_nfet_01v8_w0p42_l0p18 drain gate source body
xdevice drain gate source body sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends check_nfet_01v8_w0p42_l0p18
