* one sky130_fd_pr__pfet_01v8_lvt, w 4 um, l 1 um
.subckt check_pfet_01v8_lvt_w4_l1 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends check_pfet_01v8_lvt_w4_l1
