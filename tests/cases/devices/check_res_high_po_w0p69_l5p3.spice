* one sky130_fd_pr__res_high_po, w 0.69 um, l 5.3 um
.subckt check_res_high_po_w0p69_l5p3 end1 end2 body
xdevice end1 end2 body sky130_fd_pr__res_high_po w=0.69 l=5.3
.ends check_res_high_po_w0p69_l5p3
