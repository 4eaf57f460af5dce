* risa full-scale ramp, 5 conversions a code
.include ../cells/risa_adc.spice

.param lsb={(vrefh-vrefl)/32}
* clock period, 1 us at the specified 1 MS/s; a corner's params can set another rate
.param tclk=1u
.param tfirst={4*tclk}

* supply and references behind 100 ohm
vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

* clock with 1 ns edges, 50% points on whole periods
vclk clk_src 0 pulse(0 {vdd} {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {tclk/4} 0 {tclk/4+1n} {vdd})
rrst rst_src rst_n 1k

* input through 1 kohm. Three warm-up conversions at the start value, since valid rises on the
* fourth load after reset (the falling edges at 1.5 to 4.5 periods), then sample n (n = 0 to 159)
* sees vrefl + lsb/10 + n*lsb/5, which keeps every sample lsb/10 away from the code edges.
vin vin_src 0 pwl(0 {vrefl+lsb/10} {tfirst} {vrefl+lsb/10} {tfirst+159*tclk} {vrefl+lsb/10+159*lsb/5}
+ {tfirst+161*tclk} {vrefl+lsb/10+161*lsb/5})
rin vin_src vin 1k

xadc vin vrefh vrefl clk rst_n 0 d0 d1 d2 d3 d4 valid vdd 0 risa_adc

* receiving register inputs
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cvalid valid 0 2f

* Device bypass skips re-evaluating a transistor whose terminal voltages have not moved
* within the tolerances, which is most of them most of the time in a flash converter. It
* gave the same codes as a full evaluation at every corner and a third less run time; the
* offset and kick benches read sub-millivolt gate voltages and do not use it.
* A 100 ns maximum step gave the same 160 codes as 25 ns at every corner, power within 0.11 uW,
* and 3 to 8% less run time (one run of each at every corner, commit 6b52bbb's deck against
* this one, doc/cpu_time.md); the clock edges set the step everywhere else.
.option bypass=1
.tran 10n {164.2*tclk} 0 100n
.save v(vin_src) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src)
+ i(vsupply) i(vrh) i(vrl)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramp.txt v(vin_src) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(valid) v(vdd) v(vrefh_src) v(vrefl_src) i(vsupply) i(vrh) i(vrl)
.endc
.end
