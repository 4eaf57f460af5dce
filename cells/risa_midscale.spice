* risa mid-scale core, slices 14 to 17

.subckt risa_midscale vin tap13 tap17 track track_b clk_n clk_p sel18 selb18 t14 tb14
+ onehot14 onehot15 onehot16 onehot17 vdd vss

* PMOS-input slices
xs14 vin tap13 tap14 track track_b clk_p t15 tb15 t14 tb14 onehot14 vdd vss risa_slice_p
xs15 vin tap14 tap15 track track_b clk_p t16 tb16 t15 tb15 onehot15 vdd vss risa_slice_p

* NMOS-input slices
xs16 vin tap15 tap16 track track_b clk_n t17 tb17 t16 tb16 onehot16 vdd vss risa_slice_n
xs17 vin tap16 tap17 track track_b clk_n sel18 selb18 t17 tb17 onehot17 vdd vss risa_slice_n

.ends risa_midscale
