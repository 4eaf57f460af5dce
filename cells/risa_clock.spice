* risa_clock: clock input buffer with a power-down gate, sampling switch drivers and delayed
* comparator clocks

.subckt risa_clock clk pd track track_b clk_n clk_p vdd vss

* Power-down gate, as in an integrated clock gate: a latch that is transparent while clk is low
* passes pd, and the input stage is a NAND of clk and the latched enable. The internal clocks
* therefore stop and restart only while clk is low (the track phase): a pd edge during the high
* phase waits for the falling edge, so no sampling edge is cut short or started late. While pd
* is high the samplers track and both comparator kinds rest in reset.
xn_clk_b clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, clocks the latch only
xp_clk_b clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, clocks the latch only
* latch input: a clocked inverter, on while clk is low, drives enable = not pd
xp_pass_pd pass_p pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, pd is slow
xp_pass_clk enable clk pass_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on while clk is low
xn_pass_clk enable clk_b pass_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on while clk is low
xn_pass_pd pass_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, pd is slow
* latch keeper: an inverter and a clocked inverter, on while clk is high, hold enable
xn_hold hold enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min
xp_hold hold enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min
xp_keep_in keep_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min
xp_keep_clk enable clk_b keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on while clk is high
xn_keep_clk enable clk keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on while clk is high
xn_keep_in keep_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min

* input stage: NAND of clk and enable
xn_input clk_buffered_b clk input_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the old inverter's 0.42, two in series
xn_input_enable input_n enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ in series with the clk nfet
xp_input clk_buffered_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the old inverter, for equal edges
xp_input_enable clk_buffered_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, holds the stage high in power-down

* sampling switch drivers
* track_b carries the 62 sampler pfets (about 1 pF) and track the 62 nfets (about 0.25 pF).
* Both must be at their rails before the comparator clocks move, so the drivers are sized
* for edges under 2.5 ns at slow_cold on those loads.
xn_clk_buffered clk_buffered clk_buffered_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ taper to the track_b pre-driver
xp_clk_buffered clk_buffered clk_buffered_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ taper to the track_b pre-driver; off in power-down, so l=0.18
xn_track_b_pre track_b_pre clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the 14 um track_b gate
xp_track_b_pre track_b_pre clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ drives the 14 um track_b gate
xn_track_b track_b track_b_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 pF of sampler pfets
xp_track_b track_b track_b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ rises on 1 pF in about 2 ns at slow_cold; off in power-down, so l=0.18
xn_track track clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ falls on 0.25 pF in about 1 ns at slow_cold
xp_track track clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice n for equal edges

* The comparator clocks start from track_b and track, so each chain begins only after
* its own switch driver has switched. The long-channel first stage sets the gap,
* which must stay above 1 ns at fast_hot and so is about 2 ns at slow_cold.

* clk_n chain
xn_n_delay n_delay track_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=10 sets the gap after track_b reaches its rail
xp_n_delay n_delay track_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=1.4 loads like the clk_p chain
xn_n_sharp n_sharp n_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, squares up the slow edge
xp_n_sharp n_sharp n_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ squares up the slow edge; off in power-down, so l=0.18
xn_n_pre n_pre n_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ taper to the clk_n driver
xp_n_pre n_pre n_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ taper to the clk_n driver
xn_clk_n clk_n n_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ the drawn array's 300 fF and the other clock's 45 fF
xp_clk_n clk_n n_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ 2.5 times n for equal edges; off in power-down, so l=0.18

* clk_p chain
xn_p_delay p_delay track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=3.5 mirrors the clk_n chain
xp_p_delay p_delay track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=2.5 puts clk_p about 1 ns after clk_n at slow_cold
xn_p_sharp p_sharp p_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min, squares up the slow edge
xp_p_sharp p_sharp p_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ min, squares up the slow edge
xn_p_pre p_pre p_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ taper to the clk_p driver
xp_p_pre p_pre p_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 as=0.522 ad=0.522 ps=4.38 pd=4.38 $ taper to the clk_p driver; off in power-down, so l=0.18
xn_clk_p clk_p p_pre vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ the drawn array's 370 fF and the other clock's 45 fF
xp_clk_p clk_p p_pre vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 as=1.5225 ad=1.5225 ps=11.08 pd=11.08 $ about 2.3 times n

* wire load estimates
cw_track track vss 5f
cw_track_b track_b vss 5f
cw_clk_n clk_n vss 5f
cw_clk_p clk_p vss 5f
.ends risa_clock
