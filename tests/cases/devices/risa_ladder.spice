* risa mid-scale ladder row, slices 14 to 17 with a dummy segment at each end

.subckt risa_ladder tap13 tap14 tap15 tap16 tap17 vss
xdummyleft vss vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xs14 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xs15 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xs16 tap15 tap16 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xs17 tap16 tap17 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xdummyright vss vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5
.ends risa_ladder
