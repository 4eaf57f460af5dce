* risa clock gate: internal clock phases while pd moves in every phase of clk
.include ../cells/risa_clock.spice

vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50

* pd rises and falls inside a high phase, inside a low phase, and 1 ns before and after
* rising and falling edges
vpd pd 0 pwl(0 0 1.2u 0 1.201u {vdd} 3.3u {vdd} 3.301u 0
+ 4.7u 0 4.701u {vdd} 6.8u {vdd} 6.801u 0
+ 7.9985u 0 7.9995u {vdd} 10.0005u {vdd} 10.0015u 0
+ 11.0005u 0 11.0015u {vdd} 13.9985u {vdd} 13.9995u 0
+ 15.4985u 0 15.4995u {vdd} 17.5005u {vdd} 17.5015u 0
+ 18.5005u 0 18.5015u {vdd} 20.4985u {vdd} 20.4995u 0)

xclock clk pd track track_b clk_n clk_p vdd 0 risa_clock

* the converter's loads: 62 sampler pfets and nfets, the array's comparator clocks with the
* other clock between them, and the output register on clk_n
ctrack_b track_b 0 1p
ctrack track 0 0.25p
cclk_n clk_n 0 320f
cclk_p clk_p 0 370f
cclocks clk_n clk_p 45f

.tran 1n 22u 0 5n
.save v(clk) v(pd) v(vdd) v(track) v(track_b) v(clk_n) v(clk_p)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clock_gate.txt v(clk) v(pd) v(vdd) v(track) v(track_b) v(clk_n) v(clk_p)
.endc
.end
