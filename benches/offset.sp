* risa comparator offsets of slices 15 and 16 by a slow ramp through their trip points
.include midscale_fixture.spice

.param lsb={(vrefh-vrefl)/32}
.param tfirst=3u

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50

* Sample n (n = 0 to 99) sees vrefl + 14 lsb + 0.03 n lsb: 0.75 mV steps from 2 LSB below
* tap 16 to 3 LSB above tap 14, so each trip point has at least 25 mV of room on either side.
vin vin_src 0 pwl(0 {vrefl+14*lsb} {tfirst} {vrefl+14*lsb} {tfirst+99u} {vrefl+(14+0.03*99)*lsb}
+ {tfirst+101u} {vrefl+(14+0.03*101)*lsb})
rin vin_src vin 1k

xfixture vin clk vrefl vrefh vdd 0 midscale_fixture

.tran 5n 103.1u
.save v(clk) v(vdd) v(vin_src) v(xfixture.xdut.t15) v(xfixture.xdut.t16) v(xfixture.xdut.tap15)
+ v(xfixture.xdut.tap16)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt v(clk) v(vdd) v(vin_src) v(xfixture.xdut.t15) v(xfixture.xdut.t16) v(xfixture.xdut.tap15) v(xfixture.xdut.tap16)
.endc
.end
