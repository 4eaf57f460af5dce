* risa slice with NMOS-input comparator, slices 16 to 31

.subckt risa_slice_n vin below tap track track_b clk_n sel selb t tb onehot vdd vss

* ladder segment
* 5.2 kohm (32 segments, 167 kohm), 30 um2 for 0.4% matching, equal in every slice
xsegment below tap vss sky130_fd_pr__res_high_po w=1.41 l=21.5

* sampling networks
xsamplevin vin vin_s track track_b vdd vss risa_sampler
xsampletap tap tap_s track track_b vdd vss risa_sampler

* comparator
xcomparator vin_s tap_s clk_n outp outm vdd vss risa_comparator_n

* latch and multiplexer
* the comparator outputs rest high, so they drive the active-low latch inputs directly
xlatch outp outm t tb vdd vss risa_latch
xmux t tb sel selb onehot vdd vss risa_mux

* estimated wire loads
cw_vin_s vin_s vss 2f
cw_tap_s tap_s vss 2f
cw_t t vss 3f
cw_tb tb vss 3f
cw_onehot onehot vss 2f

.ends risa_slice_n
