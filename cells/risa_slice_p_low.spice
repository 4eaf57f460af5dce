* risa slice with the low-tap PMOS-input comparator, slices 1 to 13
* As risa_slice_p except for its comparator, risa_comparator_p_low.

.subckt risa_slice_p_low vin below tap track track_b clk_p sel selb t tb onehot vdd vss

* ladder segment
* 5.2 kohm (32 segments, 167 kohm), 30 um2 for 0.4% matching, equal in every slice
xsegment below tap vss sky130_fd_pr__res_high_po w=1.41 l=21.5

* sampling networks
xsamplevin vin vin_s track track_b vdd vss risa_sampler
xsampletap tap tap_s track track_b vdd vss risa_sampler

* comparator
xcomparator vin_s tap_s clk_p outp outm vdd vss risa_comparator_p_low

* output inverters
* the comparator outputs rest low, so each is inverted to an active-low latch input
* minimum size, equal on both outputs
xsetn set_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsetp set_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xresetn reset_b outm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xresetp reset_b outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* latch and multiplexer
xlatch set_b reset_b t tb vdd vss risa_latch
xmux t tb sel selb onehot vdd vss risa_mux

* estimated wire loads
cw_vin_s vin_s vss 2f
cw_tap_s tap_s vss 2f
cw_set_b set_b vss 1f
cw_reset_b reset_b vss 1f
cw_t t vss 3f
cw_tb tb vss 3f
cw_onehot onehot vss 2f

.ends risa_slice_p_low
