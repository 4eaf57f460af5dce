* risa 1-of-N decode timing on the mid-scale core
.include midscale_fixture.spice

* The fixture's cells. A configuration that lists a cell supplies it and drops these copies,
* and the drawn core's own configuration lists only risa_midscale.
.include ../cells/risa_clock.spice
.include ../cells/risa_sampler.spice
.include ../cells/risa_comparator_p.spice
.include ../cells/risa_comparator_p_low.spice
.include ../cells/risa_comparator_n.spice
.include ../cells/risa_latch.spice
.include ../cells/risa_mux.spice
.include ../cells/risa_slice_p.spice
.include ../cells/risa_slice_p_low.spice
.include ../cells/risa_slice_n.spice
.include ../cells/risa_encoder.spice

.param lsb={(vrefh-vrefl)/32}

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50

* Code centres around mid-scale, one conversion each after two warm-up conversions. Each
* step lands 10 ns after a sampling edge. Codes: 13 14 15 16 17 16 15 14 13 17 13 16 14
vin vin_src 0 pwl(0 {vrefl+13.5*lsb}
+ 2.01u {vrefl+13.5*lsb} 2.011u {vrefl+14.5*lsb}
+ 3.01u {vrefl+14.5*lsb} 3.011u {vrefl+15.5*lsb}
+ 4.01u {vrefl+15.5*lsb} 4.011u {vrefl+16.5*lsb}
+ 5.01u {vrefl+16.5*lsb} 5.011u {vrefl+17.5*lsb}
+ 6.01u {vrefl+17.5*lsb} 6.011u {vrefl+16.5*lsb}
+ 7.01u {vrefl+16.5*lsb} 7.011u {vrefl+15.5*lsb}
+ 8.01u {vrefl+15.5*lsb} 8.011u {vrefl+14.5*lsb}
+ 9.01u {vrefl+14.5*lsb} 9.011u {vrefl+13.5*lsb}
+ 10.01u {vrefl+13.5*lsb} 10.011u {vrefl+17.5*lsb}
+ 11.01u {vrefl+17.5*lsb} 11.011u {vrefl+13.5*lsb}
+ 12.01u {vrefl+13.5*lsb} 12.011u {vrefl+16.5*lsb}
+ 13.01u {vrefl+16.5*lsb} 13.011u {vrefl+14.5*lsb})
rin vin_src vin 1k

xfixture vin clk vrefl vrefh onehot13 onehot14 onehot15 onehot16 onehot17 vdd 0 midscale_fixture
xencoder 0 0 0 0 0 0 0 0 0 0 0 0 onehot13 onehot14 onehot15 onehot16
+ onehot17 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code0 code1 code2 code3 code4
+ vdd 0 risa_encoder

.tran 2n 15u
.save v(clk) v(vdd) v(vin_src) v(vrefl_src) v(vrefh_src) v(onehot13) v(onehot14) v(onehot15)
+ v(onehot16) v(onehot17)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata decode.txt v(clk) v(vdd) v(vin_src) v(vrefl_src) v(vrefh_src) v(onehot13) v(onehot14) v(onehot15) v(onehot16) v(onehot17)
.endc
.end
