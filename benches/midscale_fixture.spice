* risa_midscale in the surroundings it has in the converter

* The other 27 slices load vin, the ladder and the clocks with their ladder segments, both
* samplers and their comparator's input devices. Tail, input pair and drain resets are copied
* from risa_comparator_p and risa_comparator_n and must stay equal to them; risa_comparator_p_low
* of slices 1 to 13 differs only in its latch. The latch, buffers, NAND latch and multiplexer of
* a load slice drive nothing that vin or the ladder sees, so they are left out to keep the
* offset bench's 90 runs short.
.subckt slice_load_p vin below tap track track_b clk_p vdd vss
xsegment below tap vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xsamplevin vin vin_s track track_b vdd vss risa_sampler
xsampletap tap tap_s track track_b vdd vss risa_sampler
xtail tail clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinp dm vin_s tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58
xinm dp tap_s tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58
xrstdp dp clk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrstdm dm clk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends slice_load_p

.subckt slice_load_n vin below tap track track_b clk_n vdd vss
xsegment below tap vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xsamplevin vin vin_s track track_b vdd vss risa_sampler
xsampletap tap tap_s track track_b vdd vss risa_sampler
xtail tail clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp dp vin_s tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinm dm tap_s tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrstdp dp clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrstdm dm clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends slice_load_n

* The encoder that the 1-of-N lines drive is placed by the decode bench, which reads them. The
* offset bench reads the thermometer bits, which the multiplexers and encoder do not load back.
.subckt midscale_fixture vin clk vrefl vrefh onehot13 onehot14 onehot15 onehot16 onehot17 vdd vss

xclock clk vss track track_b clk_n clk_p vdd vss risa_clock
xdut vin tap13 tap17 track track_b clk_n clk_p vss vdd t14 tb14
+ onehot14 onehot15 onehot16 onehot17 vdd vss risa_midscale

* slices 1 to 13, slice 1 whole so that its trip point can be searched too
xend1 vin vrefl tap1 track track_b clk_p vss vdd t1 tb1 onehot1 vdd vss risa_slice_p_low
xload2  vin tap1  tap2  track track_b clk_p vdd vss slice_load_p
xload3  vin tap2  tap3  track track_b clk_p vdd vss slice_load_p
xload4  vin tap3  tap4  track track_b clk_p vdd vss slice_load_p
xload5  vin tap4  tap5  track track_b clk_p vdd vss slice_load_p
xload6  vin tap5  tap6  track track_b clk_p vdd vss slice_load_p
xload7  vin tap6  tap7  track track_b clk_p vdd vss slice_load_p
xload8  vin tap7  tap8  track track_b clk_p vdd vss slice_load_p
xload9  vin tap8  tap9  track track_b clk_p vdd vss slice_load_p
xload10 vin tap9  tap10 track track_b clk_p vdd vss slice_load_p
xload11 vin tap10 tap11 track track_b clk_p vdd vss slice_load_p
xload12 vin tap11 tap12 track track_b clk_p vdd vss slice_load_p
xload13 vin tap12 tap13 track track_b clk_p vdd vss slice_load_p

* slices 18 to 31, slice 31 whole, the top ladder segment and the power-down switch, on
xload18 vin tap17 tap18 track track_b clk_n vdd vss slice_load_n
xload19 vin tap18 tap19 track track_b clk_n vdd vss slice_load_n
xload20 vin tap19 tap20 track track_b clk_n vdd vss slice_load_n
xload21 vin tap20 tap21 track track_b clk_n vdd vss slice_load_n
xload22 vin tap21 tap22 track track_b clk_n vdd vss slice_load_n
xload23 vin tap22 tap23 track track_b clk_n vdd vss slice_load_n
xload24 vin tap23 tap24 track track_b clk_n vdd vss slice_load_n
xload25 vin tap24 tap25 track track_b clk_n vdd vss slice_load_n
xload26 vin tap25 tap26 track track_b clk_n vdd vss slice_load_n
xload27 vin tap26 tap27 track track_b clk_n vdd vss slice_load_n
xload28 vin tap27 tap28 track track_b clk_n vdd vss slice_load_n
xload29 vin tap28 tap29 track track_b clk_n vdd vss slice_load_n
xload30 vin tap29 tap30 track track_b clk_n vdd vss slice_load_n
xend31 vin tap30 tap31 track track_b clk_n vss vdd t31 tb31 onehot31 vdd vss risa_slice_n
xtop tap31 ladder_top vss sky130_fd_pr__res_high_po w=1.41 l=21.5
xpd_switch ladder_top vss vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58

* Line 13 is the fixture's own check of the core's t14 and tb14: a stand-in for slice 13's
* multiplexer, with t13 high over the whole input range. The core's own lines are 14 to 17.
xselect vdd vss t14 tb14 onehot13 vdd vss risa_mux

* Wiring of the 25 slices that are not here whole: their share of the drawn array's extraction,
* the buses inside those slices' columns (5.8 fF of vin, 5.8 fF of track and 6.8 fF of track_b a
* slice, 14.7 fF of clk_n an NMOS slice and 19.4 fF of clk_p a PMOS slice) and 25/31 of what
* the array adds beyond its slices, in which the clocks couple to each other.
cw_vin vin vss 148f
cw_track track vss 149f
cw_track_b track_b vss 174f
cw_clk_n clk_n vss 210f
cw_clk_p clk_p vss 260f
cw_clocks clk_n clk_p 36f

* gates of the two latch resets in each load slice's comparator (0.42/0.15, about 0.6 fF each)
cload_clk_p clk_p vss 15f
cload_clk_n clk_n vss 16f
.ends midscale_fixture
