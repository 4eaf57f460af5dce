* risa kick-back, settling and decision time on the whole converter
.include ../cells/risa_adc.spice

.param lsb={(vrefh-vrefl)/32}
* clock period, 1 us at the specified 1 MS/s; a corner's params can set another rate
.param tclk=1u

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {tclk/4} 0 {tclk/4+1n} {vdd})
rrst rst_src rst_n 1k

* Code centres 1.5, 31.5, 0.5, 30.5, 14.5, 16.5 and 15.5 LSB, three conversions each after
* two warm-up conversions. Each level puts slice 1, 15, 16 or 31 half an LSB from its tap, and
* each step lands 10 ns after a sampling edge, so the first conversion of a level sees the
* whole step settle in one track phase.
vin vin_src 0 pwl(0 {vrefl+1.5*lsb}
+ {5*tclk+10n} {vrefl+1.5*lsb} {5*tclk+11n} {vrefl+31.5*lsb}
+ {8*tclk+10n} {vrefl+31.5*lsb} {8*tclk+11n} {vrefl+0.5*lsb}
+ {11*tclk+10n} {vrefl+0.5*lsb} {11*tclk+11n} {vrefl+30.5*lsb}
+ {14*tclk+10n} {vrefl+30.5*lsb} {14*tclk+11n} {vrefl+14.5*lsb}
+ {17*tclk+10n} {vrefl+14.5*lsb} {17*tclk+11n} {vrefl+16.5*lsb}
+ {20*tclk+10n} {vrefl+16.5*lsb} {20*tclk+11n} {vrefl+15.5*lsb})
rin vin_src vin 1k

xadc vin vrefh vrefl clk rst_n 0 d0 d1 d2 d3 d4 valid vdd 0 risa_adc

cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cvalid valid 0 2f

.tran 10n {23.6*tclk} 0 25n
.save v(clk) v(vdd) v(vin_src) v(xadc.track) v(xadc.track_b) v(xadc.clk_n) v(xadc.clk_p)
+ v(xadc.xarray.xs1.vin_s) v(xadc.xarray.xs1.tap_s) v(xadc.xarray.xs1.outp) v(xadc.xarray.xs1.outm)
+ v(xadc.xarray.xs15.vin_s) v(xadc.xarray.xs15.tap_s) v(xadc.xarray.xs15.outp) v(xadc.xarray.xs15.outm)
+ v(xadc.xarray.xs16.vin_s) v(xadc.xarray.xs16.tap_s) v(xadc.xarray.xs16.outp) v(xadc.xarray.xs16.outm)
+ v(xadc.xarray.xs31.vin_s) v(xadc.xarray.xs31.tap_s) v(xadc.xarray.xs31.outp) v(xadc.xarray.xs31.outm)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata kick.txt v(clk) v(vdd) v(vin_src) v(xadc.track) v(xadc.track_b) v(xadc.clk_n) v(xadc.clk_p) v(xadc.xarray.xs1.vin_s) v(xadc.xarray.xs1.tap_s) v(xadc.xarray.xs1.outp) v(xadc.xarray.xs1.outm) v(xadc.xarray.xs15.vin_s) v(xadc.xarray.xs15.tap_s) v(xadc.xarray.xs15.outp) v(xadc.xarray.xs15.outm) v(xadc.xarray.xs16.vin_s) v(xadc.xarray.xs16.tap_s) v(xadc.xarray.xs16.outp) v(xadc.xarray.xs16.outm) v(xadc.xarray.xs31.vin_s) v(xadc.xarray.xs31.tap_s) v(xadc.xarray.xs31.outp) v(xadc.xarray.xs31.outm)
.endc
.end
