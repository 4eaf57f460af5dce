* one sky130_fd_pr__pfet_01v8_lvt, w 20 um, l 2.5 um
.subckt check_pfet_01v8_lvt_w20_l2p5 drain gate source body
xdevice drain gate source body sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5
.ends check_pfet_01v8_lvt_w20_l2p5
