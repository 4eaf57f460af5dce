* risa_adc: 5-bit flash converter, the slice array with its ladder, encoder, clock and output logic
.include ../build/risa_logic.spice
.include risa_array.spice

.subckt risa_adc vin vrefh vrefl clk rst_n pd d0 d1 d2 d3 d4 valid vdd vss

* clock buffer with the power-down gate
xclock clk pd track track_b clk_n clk_p vdd vss risa_clock

* slices 1 to 31 and the whole ladder
xarray vin vrefh vrefl pd track track_b clk_n clk_p
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10
+ onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20
+ onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30
+ onehot31 vdd vss risa_array

* encoder and output register
xencoder onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10
+ onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20
+ onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30
+ onehot31 code0 code1 code2 code3 code4 vdd vss risa_encoder
xlogic clk_n rst_n pd code0 code1 code2 code3 code4 d0 d1 d2 d3 d4 valid vdd vss risa_logic

* Wire loads of the array's buses beyond what each slice's own extraction holds: the array's
* extraction less the sum over its 31 slices (signoff extract of risa_array and of the three
* slice kinds). About 45 fF of each clock's load is the other clock along the array, so it
* stands between them, since the two swing in opposite directions. The wiring from the clock
* buffer to the array's end is not drawn yet.
cw_vin vin vss 3.7f
cw_track track vss 3.4f
cw_track_b track_b vss 4.6f
cw_clk_n clk_n vss 22.9f
cw_clk_p clk_p vss 33.4f
cw_clocks clk_n clk_p 45f
.ends risa_adc
