* one sky130_fd_pr__nfet_01v8_lvt, w 2 um, l 0.15 um
.subckt check_nfet_01v8_lvt_w2_l0p15 drain gate source body
xdevice drain gate source body sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends check_nfet_01v8_lvt_w2_l0p15
