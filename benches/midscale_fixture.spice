* risa_midscale in the surroundings it has in the converter
.subckt midscale_fixture vin clk vrefl vrefh vdd vss

xclock clk track track_b clk_n clk_p vdd vss risa_clock
xdut vin tap13 tap17 track track_b clk_n clk_p vss vdd t14 tb14
+ onehot14 onehot15 onehot16 onehot17 vdd vss risa_midscale

* ladder segments of slices 1 to 13 and 18 to 31 and the top one
xlow1  vrefl lo1  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow2  lo1   lo2  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow3  lo2   lo3  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow4  lo3   lo4  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow5  lo4   lo5  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow6  lo5   lo6  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow7  lo6   lo7  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow8  lo7   lo8  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow9  lo8   lo9  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow10 lo9   lo10 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow11 lo10  lo11 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow12 lo11  lo12 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xlow13 lo12  tap13 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh1  tap17 hi1  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh2  hi1   hi2  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh3  hi2   hi3  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh4  hi3   hi4  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh5  hi4   hi5  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh6  hi5   hi6  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh7  hi6   hi7  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh8  hi7   hi8  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh9  hi8   hi9  vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh10 hi9   hi10 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh11 hi10  hi11 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh12 hi11  hi12 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh13 hi12  hi13 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh14 hi13  hi14 vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xhigh15 hi14  vrefh vss sky130_fd_pr__res_high_po w=1.41 l=21.5

* next stages: slice 13 multiplexer, with t13 high over the whole input range, and the encoder
xselect vdd vss t14 tb14 onehot13 vdd vss risa_mux
xencoder vss vss vss vss vss vss vss vss vss vss vss vss onehot13 onehot14 onehot15 onehot16
+ onehot17 vss vss vss vss vss vss vss vss vss vss vss vss vss vss code0 code1 code2 code3 code4
+ vdd vss risa_encoder

* clock loads of the 27 slices outside the core, from their gate areas: two sampler
* nfets on track, two 4 um pfets on track_b, tail and reset gates on clk_n and clk_p
cload_track track vss 220f
cload_track_b track_b vss 800f
cload_clk_n clk_n vss 120f
cload_clk_p clk_p vss 130f
.ends midscale_fixture
