* risa power-up: loads from rst_n to valid and the first valid code, three converters
.include ../cells/risa_adc.spice

.param lsb={(vrefh-vrefl)/32}

* With clk high while the supply comes up, the clock gate's latch can come up in either state.
* Disabled, it keeps the samplers tracking until the first falling edge of clk, which then loads
* nothing. Enabled, the converter holds from power-up, the first falling edge loads hold nodes
* that were never sampled, and the fourth load's sample has had only 1.5 us of track. The
* simulated latch comes up disabled, so clk stays low for the supply's 20 ns ramp and rises at
* 0.1 us, which enables the gate, and stays high until the first falling edge. The references
* and inputs come up just before that edge, so every hold capacitor is at 0 V when the first
* track phase starts.
vsupply vdd 0 pwl(0 0 20n {vdd})
vclk clk_src 0 pwl(0 0 0.0995u 0 0.1005u {vdd} 0.4995u {vdd} 0.5005u 0 0.9995u 0 1.0005u {vdd}
+ 1.4995u {vdd} r=0.4995u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.494u 0 0.495u {vdd})
rrst rst_src rst_n 1k

* each converter on its own references and input, 0.1 LSB below the code edge at tap 1, 16
* or 31
vrh1 vrefh_src 0 pwl(0 0 0.48u 0 0.5u {vrefh})
vrl1 vrefl_src 0 pwl(0 0 0.48u 0 0.5u {vrefl})
rrh1 vrefh_src vrefh1 100
rrl1 vrefl_src vrefl1 100
rrh2 vrefh_src vrefh2 100
rrl2 vrefl_src vrefl2 100
rrh3 vrefh_src vrefh3 100
rrl3 vrefl_src vrefl3 100
vin1 vin_src_1 0 pwl(0 0 0.48u 0 0.5u {vrefl+0.9*lsb})
rin1 vin_src_1 vin1 1k
vin2 vin_src_2 0 pwl(0 0 0.48u 0 0.5u {vrefl+15.9*lsb})
rin2 vin_src_2 vin2 1k
vin3 vin_src_3 0 pwl(0 0 0.48u 0 0.5u {vrefl+30.9*lsb})
rin3 vin_src_3 vin3 1k

xadc1 vin1 vrefh1 vrefl1 clk rst_n 0 d0_1 d1_1 d2_1 d3_1 d4_1 valid_1 vdd 0 risa_adc
xadc2 vin2 vrefh2 vrefl2 clk rst_n 0 d0_2 d1_2 d2_2 d3_2 d4_2 valid_2 vdd 0 risa_adc
xadc3 vin3 vrefh3 vrefl3 clk rst_n 0 d0_3 d1_3 d2_3 d3_3 d4_3 valid_3 vdd 0 risa_adc

.option bypass=1
.tran 10n 5u 0 25n
.save v(clk) v(xadc1.clk_n) v(xadc2.clk_n) v(xadc3.clk_n) v(rst_n) v(vdd) v(vrefh_src) v(vrefl_src) v(vin_src_1) v(vin_src_2) v(vin_src_3)
+ v(d0_1) v(d1_1) v(d2_1) v(d3_1) v(d4_1) v(valid_1) v(d0_2) v(d1_2) v(d2_2) v(d3_2) v(d4_2) v(valid_2)
+ v(d0_3) v(d1_3) v(d2_3) v(d3_3) v(d4_3) v(valid_3)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerup.txt v(clk) v(xadc1.clk_n) v(xadc2.clk_n) v(xadc3.clk_n) v(rst_n) v(vdd) v(vrefh_src) v(vrefl_src) v(vin_src_1) v(vin_src_2) v(vin_src_3) v(d0_1) v(d1_1) v(d2_1) v(d3_1) v(d4_1) v(valid_1) v(d0_2) v(d1_2) v(d2_2) v(d3_2) v(d4_2) v(valid_2) v(d0_3) v(d1_3) v(d2_3) v(d3_3) v(d4_3) v(valid_3)
rusage all
.endc
.end
