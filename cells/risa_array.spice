* risa slice array: slices 1 to 31 in ladder order with the whole ladder

.subckt risa_array vin vrefh vrefl pd track track_b clk_n clk_p
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10
+ onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20
+ onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30
+ onehot31 vdd vss

* PMOS-input slices with lvt latch pfets
xs1  vin vrefl tap1  track track_b clk_p t2  tb2  t1  tb1  onehot1  vdd vss risa_slice_p_low
xs2  vin tap1  tap2  track track_b clk_p t3  tb3  t2  tb2  onehot2  vdd vss risa_slice_p_low
xs3  vin tap2  tap3  track track_b clk_p t4  tb4  t3  tb3  onehot3  vdd vss risa_slice_p_low
xs4  vin tap3  tap4  track track_b clk_p t5  tb5  t4  tb4  onehot4  vdd vss risa_slice_p_low
xs5  vin tap4  tap5  track track_b clk_p t6  tb6  t5  tb5  onehot5  vdd vss risa_slice_p_low
xs6  vin tap5  tap6  track track_b clk_p t7  tb7  t6  tb6  onehot6  vdd vss risa_slice_p_low
xs7  vin tap6  tap7  track track_b clk_p t8  tb8  t7  tb7  onehot7  vdd vss risa_slice_p_low
xs8  vin tap7  tap8  track track_b clk_p t9  tb9  t8  tb8  onehot8  vdd vss risa_slice_p_low
xs9  vin tap8  tap9  track track_b clk_p t10 tb10 t9  tb9  onehot9  vdd vss risa_slice_p_low
xs10 vin tap9  tap10 track track_b clk_p t11 tb11 t10 tb10 onehot10 vdd vss risa_slice_p_low
xs11 vin tap10 tap11 track track_b clk_p t12 tb12 t11 tb11 onehot11 vdd vss risa_slice_p_low
xs12 vin tap11 tap12 track track_b clk_p t13 tb13 t12 tb12 onehot12 vdd vss risa_slice_p_low
xs13 vin tap12 tap13 track track_b clk_p t14 tb14 t13 tb13 onehot13 vdd vss risa_slice_p_low

* PMOS-input slices of the core
xs14 vin tap13 tap14 track track_b clk_p t15 tb15 t14 tb14 onehot14 vdd vss risa_slice_p
xs15 vin tap14 tap15 track track_b clk_p t16 tb16 t15 tb15 onehot15 vdd vss risa_slice_p

* NMOS-input slices
xs16 vin tap15 tap16 track track_b clk_n t17 tb17 t16 tb16 onehot16 vdd vss risa_slice_n
xs17 vin tap16 tap17 track track_b clk_n t18 tb18 t17 tb17 onehot17 vdd vss risa_slice_n
xs18 vin tap17 tap18 track track_b clk_n t19 tb19 t18 tb18 onehot18 vdd vss risa_slice_n
xs19 vin tap18 tap19 track track_b clk_n t20 tb20 t19 tb19 onehot19 vdd vss risa_slice_n
xs20 vin tap19 tap20 track track_b clk_n t21 tb21 t20 tb20 onehot20 vdd vss risa_slice_n
xs21 vin tap20 tap21 track track_b clk_n t22 tb22 t21 tb21 onehot21 vdd vss risa_slice_n
xs22 vin tap21 tap22 track track_b clk_n t23 tb23 t22 tb22 onehot22 vdd vss risa_slice_n
xs23 vin tap22 tap23 track track_b clk_n t24 tb24 t23 tb23 onehot23 vdd vss risa_slice_n
xs24 vin tap23 tap24 track track_b clk_n t25 tb25 t24 tb24 onehot24 vdd vss risa_slice_n
xs25 vin tap24 tap25 track track_b clk_n t26 tb26 t25 tb25 onehot25 vdd vss risa_slice_n
xs26 vin tap25 tap26 track track_b clk_n t27 tb27 t26 tb26 onehot26 vdd vss risa_slice_n
xs27 vin tap26 tap27 track track_b clk_n t28 tb28 t27 tb27 onehot27 vdd vss risa_slice_n
xs28 vin tap27 tap28 track track_b clk_n t29 tb29 t28 tb28 onehot28 vdd vss risa_slice_n
xs29 vin tap28 tap29 track track_b clk_n t30 tb30 t29 tb29 onehot29 vdd vss risa_slice_n
xs30 vin tap29 tap30 track track_b clk_n t31 tb31 t30 tb30 onehot30 vdd vss risa_slice_n
* slice 31 has no slice above it, so its select is tied low
xs31 vin tap30 tap31 track track_b clk_n vss vdd t31 tb31 onehot31 vdd vss risa_slice_n

* top ladder segment, equal to the segment in every slice
xtop tap31 ladder_top vss sky130_fd_pr__res_high_po w=1.41 l=21.5

* Power-down switch in series with the top of the ladder: off while pd is high, so no ladder
* current flows and every tap rests at vrefl. Its on-resistance must stay under 0.1% of the
* ladder's 164 kohm (at typical): w=48 gives 138 ohm at slow_cold and 120 ohm at typical with
* vrefh at its source (w=25 gave 265 ohm at slow_cold); lvt for gate drive at 1.3 V of source,
* minimum length for the least area, and the body on vdd like every pfet of the array.
xpd_switch ladder_top pd vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58
.ends risa_array
