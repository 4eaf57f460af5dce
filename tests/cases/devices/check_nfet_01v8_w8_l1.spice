* one sky130_fd_pr__nfet_01v8, w 8 um, l 1 um
.subckt check_nfet_01v8_w8_l1 drain gate source body
xdevice drain gate source body sky130_fd_pr__nfet_01v8 w=8 l=1
.ends check_nfet_01v8_w8_l1
