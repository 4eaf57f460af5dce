* risa power-down: current with pd high and clk running, and the first valid code after wake-up
.include ../cells/risa_adc.spice

.param lsb={(vrefh-vrefl)/32}

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.25u 0 0.251u {vdd})
rrst rst_src rst_n 1k

* One conversion sets every latch, then pd rises in the low phase after its load, and after each
* wake-up once the fifth load has been read. With its top
* end open the ladder discharges the hold capacitors into vrefl with a slowest mode of about
* 0.7 us, so the first power-down lasts 8.5 us and the current is taken over its last two
* periods, and the others 5.5 us. Each wake-up releases pd 5 ns before a rising edge, the worst
* phase for the ladder's recovery, and five loads follow: valid on the fourth and one more for
* the settled code. The input moves to the next level while pd is high.
vpd pd 0 pwl(0 0 1.7u 0 1.701u {vdd} 9.994u {vdd} 9.995u 0
+ 14.95u 0 14.951u {vdd} 19.994u {vdd} 19.995u 0
+ 24.95u 0 24.951u {vdd} 29.994u {vdd} 29.995u 0)

* 0.1 LSB below the code edges at taps 1, 16 and 31, where a tap still low from power-down
* reads a code too high
vin vin_src 0 pwl(0 {vrefl+0.9*lsb} 15.05u {vrefl+0.9*lsb} 15.051u {vrefl+15.9*lsb}
+ 25.05u {vrefl+15.9*lsb} 25.051u {vrefl+30.9*lsb})
rin vin_src vin 1k

xadc vin vrefh vrefl clk rst_n pd d0 d1 d2 d3 d4 valid vdd 0 risa_adc

cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cvalid valid 0 2f

.option bypass=1
.tran 10n 35u 0 25n
.save v(clk) v(xadc.clk_n) v(pd) v(vin_src) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src)
+ i(vsupply) i(vrh) i(vrl)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerdown.txt v(clk) v(xadc.clk_n) v(pd) v(vin_src) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src) i(vsupply) i(vrh) i(vrl)
rusage all
.endc
.end
