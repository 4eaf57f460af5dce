* risa NMOS-input StrongARM comparator

.subckt risa_comparator_n plus minus clk outp outm vdd vss

* tail switch
* A long, narrow tail limits the current, so the pair runs near moderate inversion with
* enough gain ahead of the latch that the latch devices add little offset.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input pair
* WL=8 um2 a device. It is drawn as four 2/1 fingers, and the kit's mismatch grows
* for narrow devices: four 1.5/1 fingers gave 2.5 mV of pair offset against 2.0 mV
* for one 6/1 device, and four 2/1 fingers give 2.0 mV.
xinp dp plus tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinm dm minus tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* cross-coupled latch
* the nfets sit on the pair's drains, so their matching counts most (2 um2)
xlatnp latchp latchm dp vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatnm latchm latchp dm vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatpp latchp latchm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatpm latchm latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset to vdd
xrstlp latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrstlm latchm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrstdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrstdm dm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output buffers
* The NAND latch input capacitance depends on the stored bit, which gave more
* than 1 mV of hysteresis when it loaded the latch nodes. Two inverters a side
* keep that load off the latch.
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

.ends risa_comparator_n
