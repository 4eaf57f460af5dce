* one sky130_fd_pr__pfet_01v8_lvt, w 2 um, l 0.35 um
.subckt check_pfet_01v8_lvt_w2_l0p35 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends check_pfet_01v8_lvt_w2_l0p35
