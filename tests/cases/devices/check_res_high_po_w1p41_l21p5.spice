* one sky130_fd_pr__res_high_po, w 1.41 um, l 21.5 um
.subckt check_res_high_po_w1p41_l21p5 end1 end2 body
xdevice end1 end2 body sky130_fd_pr__res_high_po w=1.41 l=21.5
.ends check_res_high_po_w1p41_l21p5
