* risa input outside the ladder: codes below vrefl, above vrefh and back at mid-scale
.include ../cells/risa_adc.spice

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.25u 0 0.251u {vdd})
rrst rst_src rst_n 1k

* Two warm-up conversions at 0.91 V (code 16), then two conversions each at 0.3, 0.45, 1.35,
* 1.6 and 1.8 V and again at 0.91 V. Each step lands in the hold phase, 250 ns after a
* sampling edge. At slow_cold 1.8 V is above the 1.62 V supply, which is part of the case.
vin vin_src 0 pwl(0 0.91 2.25u 0.91 2.26u 0.3 4.25u 0.3 4.26u 0.45 6.25u 0.45 6.26u 1.35
+ 8.25u 1.35 8.26u 1.6 10.25u 1.6 10.26u 1.8 12.25u 1.8 12.26u 0.91)
rin vin_src vin 1k

xadc vin vrefh vrefl clk rst_n 0 d0 d1 d2 d3 d4 valid vdd 0 risa_adc

* receiving register inputs
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cvalid valid 0 2f

* device bypass as in the ramp deck, since this deck reads codes alone as well
.option bypass=1
.tran 10n 15.2u 0 25n
.save v(vin_src) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src)
+ i(vsupply) i(vrh) i(vrl)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata overrange.txt v(vin_src) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src) i(vsupply) i(vrh) i(vrl)
.endc
.end
