* one sky130_fd_pr__pfet_01v8_lvt, w 48 um, l 0.35 um, drawn as 8 fingers of 6 um
.subckt check_pfet_01v8_lvt_w6_l0p35_nf8 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58
.ends check_pfet_01v8_lvt_w6_l0p35_nf8
