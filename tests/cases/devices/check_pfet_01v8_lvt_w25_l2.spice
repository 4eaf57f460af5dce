* one sky130_fd_pr__pfet_01v8_lvt, w 25 um, l 2 um
.subckt check_pfet_01v8_lvt_w25_l2 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8_lvt w=25 l=2
.ends check_pfet_01v8_lvt_w25_l2
