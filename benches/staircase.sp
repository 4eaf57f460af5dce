* risa slice array staircase, one conversion a code
.include ../cells/risa_clock.spice
.include ../cells/risa_encoder.spice

.param lsb={(vrefh-vrefl)/32}

* supply, and references behind 100 ohm
vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

* clock with 1 ns edges, 50% points on whole microseconds, through the converter's buffer
vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50
xclock clk 0 track track_b clk_n clk_p vdd 0 risa_clock

* input through 1 kohm. Two warm-up conversions at code 0, then code n is sampled at
* (n + 3) us, each step landing 10 ns after the sampling edge before it.
vin vin_src 0 pwl(0 {vrefl+0.5*lsb} 3.01u {vrefl+0.5*lsb} 3.011u {vrefl+1.5*lsb}
+ 4.01u {vrefl+1.5*lsb} 4.011u {vrefl+2.5*lsb} 5.01u {vrefl+2.5*lsb} 5.011u {vrefl+3.5*lsb}
+ 6.01u {vrefl+3.5*lsb} 6.011u {vrefl+4.5*lsb} 7.01u {vrefl+4.5*lsb} 7.011u {vrefl+5.5*lsb}
+ 8.01u {vrefl+5.5*lsb} 8.011u {vrefl+6.5*lsb} 9.01u {vrefl+6.5*lsb} 9.011u {vrefl+7.5*lsb}
+ 10.01u {vrefl+7.5*lsb} 10.011u {vrefl+8.5*lsb} 11.01u {vrefl+8.5*lsb} 11.011u {vrefl+9.5*lsb}
+ 12.01u {vrefl+9.5*lsb} 12.011u {vrefl+10.5*lsb} 13.01u {vrefl+10.5*lsb}
+ 13.011u {vrefl+11.5*lsb} 14.01u {vrefl+11.5*lsb} 14.011u {vrefl+12.5*lsb}
+ 15.01u {vrefl+12.5*lsb} 15.011u {vrefl+13.5*lsb} 16.01u {vrefl+13.5*lsb}
+ 16.011u {vrefl+14.5*lsb} 17.01u {vrefl+14.5*lsb} 17.011u {vrefl+15.5*lsb}
+ 18.01u {vrefl+15.5*lsb} 18.011u {vrefl+16.5*lsb} 19.01u {vrefl+16.5*lsb}
+ 19.011u {vrefl+17.5*lsb} 20.01u {vrefl+17.5*lsb} 20.011u {vrefl+18.5*lsb}
+ 21.01u {vrefl+18.5*lsb} 21.011u {vrefl+19.5*lsb} 22.01u {vrefl+19.5*lsb}
+ 22.011u {vrefl+20.5*lsb} 23.01u {vrefl+20.5*lsb} 23.011u {vrefl+21.5*lsb}
+ 24.01u {vrefl+21.5*lsb} 24.011u {vrefl+22.5*lsb} 25.01u {vrefl+22.5*lsb}
+ 25.011u {vrefl+23.5*lsb} 26.01u {vrefl+23.5*lsb} 26.011u {vrefl+24.5*lsb}
+ 27.01u {vrefl+24.5*lsb} 27.011u {vrefl+25.5*lsb} 28.01u {vrefl+25.5*lsb}
+ 28.011u {vrefl+26.5*lsb} 29.01u {vrefl+26.5*lsb} 29.011u {vrefl+27.5*lsb}
+ 30.01u {vrefl+27.5*lsb} 30.011u {vrefl+28.5*lsb} 31.01u {vrefl+28.5*lsb}
+ 31.011u {vrefl+29.5*lsb} 32.01u {vrefl+29.5*lsb} 32.011u {vrefl+30.5*lsb}
+ 33.01u {vrefl+30.5*lsb} 33.011u {vrefl+31.5*lsb})
rin vin_src vin 1k

xarray vin vrefh vrefl 0 track track_b clk_n clk_p
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10
+ onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20
+ onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30
+ onehot31 vdd 0 risa_array

* the encoder that the 1-of-N lines drive in the converter
xencoder
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10
+ onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20
+ onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30
+ onehot31
+ code0 code1 code2 code3 code4 vdd 0 risa_encoder

* Device bypass gave the same 32 conversions on the extracted array at typical, with the
* slowest line valid at 13.54 ns against 13.48 ns in full evaluation and a fifth less run time.
.option bypass=1
.tran 2n 35u 0 25n
.save v(clk) v(vdd) v(vin_src) v(vrefl_src) v(vrefh_src) v(onehot1) v(onehot2) v(onehot3)
+ v(onehot4) v(onehot5) v(onehot6) v(onehot7) v(onehot8) v(onehot9) v(onehot10) v(onehot11)
+ v(onehot12) v(onehot13) v(onehot14) v(onehot15) v(onehot16) v(onehot17) v(onehot18)
+ v(onehot19) v(onehot20) v(onehot21) v(onehot22) v(onehot23) v(onehot24) v(onehot25)
+ v(onehot26) v(onehot27) v(onehot28) v(onehot29) v(onehot30) v(onehot31)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata staircase.txt v(clk) v(vdd) v(vin_src) v(vrefl_src) v(vrefh_src) v(onehot1) v(onehot2) v(onehot3) v(onehot4) v(onehot5) v(onehot6) v(onehot7) v(onehot8) v(onehot9) v(onehot10) v(onehot11) v(onehot12) v(onehot13) v(onehot14) v(onehot15) v(onehot16) v(onehot17) v(onehot18) v(onehot19) v(onehot20) v(onehot21) v(onehot22) v(onehot23) v(onehot24) v(onehot25) v(onehot26) v(onehot27) v(onehot28) v(onehot29) v(onehot30) v(onehot31)
rusage all
.endc
.end
