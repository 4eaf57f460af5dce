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

* Two conversions set every latch, then pd rises 200 ns into a high phase. With its top end
* open the ladder discharges the hold capacitors into vrefl with a slowest mode of about
* 0.7 us, so each power-down lasts 6.5 us after the internal clocks stop, and the current is
* taken over its last three periods. Each wake-up releases pd 5 ns before a rising edge, the
* worst phase for the ladder's recovery, and six loads follow: valid on the fourth, two more
* for the settled code. pd rises again in the high phase after the sixth load, and the input
* moves to the next level while pd is high.
vpd pd 0 pwl(0 0 2.2u 0 2.201u {vdd} 12.994u {vdd} 12.995u 0
+ 19.2u 0 19.201u {vdd} 25.994u {vdd} 25.995u 0
+ 32.2u 0 32.201u {vdd} 38.994u {vdd} 38.995u 0)

* 0.1 LSB below the code edges at taps 1, 16 and 31, where a tap still low from power-down
* reads a code too high
vin vin_src 0 pwl(0 {vrefl+0.9*lsb} 19.3u {vrefl+0.9*lsb} 19.301u {vrefl+15.9*lsb}
+ 32.3u {vrefl+15.9*lsb} 32.301u {vrefl+30.9*lsb})
rin vin_src vin 1k

xadc vin vrefh vrefl clk rst_n pd d0 d1 d2 d3 d4 valid vdd 0 risa_adc

cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cvalid valid 0 2f

.option bypass=1
.tran 10n 45u 0 25n
.save v(clk) v(pd) v(vin_src) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src)
+ i(vsupply) i(vrh) i(vrl)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerdown.txt v(clk) v(pd) v(vin_src) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src) i(vsupply) i(vrh) i(vrl)
rusage all
.endc
.end
