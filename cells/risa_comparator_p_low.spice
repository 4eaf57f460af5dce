* risa PMOS-input StrongARM comparator for the low taps, slices 1 to 13
* As risa_comparator_p except for the latch pfets.

.subckt risa_comparator_p_low plus minus clk outp outm vdd vss

* tail switch
* A long tail limits the current, so the pair runs near moderate inversion with enough
* gain ahead of the latch that the latch devices add little offset. 2/1 lets the extracted
* slice 15 decide 12.5 mV within the 30 ns budget at slow_cold.
xtail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair
* the minus device feeds latchp and outp, so outp rises when plus is above minus
* 50 um2 for 2.3 mV of pair offset with pfet_01v8_lvt, at 25/2 rather than 20/2.5 for more
* current at slice 15's 0.7 V of source-gate voltage at slow_cold
xinp dm plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58
xinm dp minus tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58

* cross-coupled latch
* The latch pfets are lvt, so they conduct while the input pair is still in saturation. At
* the low taps the pair has the most source-gate voltage, and with the regular-Vt 2/0.5 pfets
* of risa_comparator_p dp and dm rose above the pair's gate voltage plus its threshold (about
* 1 V at fast_hot) before the latch pfets conducted; the latch then set the offset, 4.8 mV
* sigma at slice 1 at fast_hot. 4/1 lvt (about 5.4 mV of threshold sigma, behind the pair's
* gain) gave 1.8 to 2.1 mV at slice 1 over the corners for about 80 nW a slice.
xlatpp latchp latchm dp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlatpm latchm latchp dm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* nfets as in risa_comparator_p
xlatnp latchp latchm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatnm latchm latchp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset to vss
xrstop latchp clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrstom latchm clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* The tail conducts while clk_p falls through most of its swing before these resets let go,
* so a threshold mismatch between them sets which drain starts first. At minimum size that
* gave about 4 mV of offset sigma at fast_hot, so they are 1/0.5.
xrstdp dp clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrstdm dm clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output buffers
* Two inverters a side keep the slice inverter, the latch and their bit-dependent load
* off the latch nodes, as in the NMOS comparator.
xbuf1pp bufp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf1pn bufp latchp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf1mp bufm latchm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf1mn bufm latchm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf2pp outp bufp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf2pn outp bufp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf2mp outm bufm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf2mn outm bufm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire load estimate
cw_outp outp vss 2f
cw_outm outm vss 2f

.ends risa_comparator_p_low
