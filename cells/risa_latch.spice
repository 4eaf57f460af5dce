* risa NAND SR latch

.subckt risa_latch set_b reset_b t tb vdd vss

* Every device is 0.18 um long. In power-down one NAND of each latch holds both pull-ups off
* across the supply, and a pfet 0.15 um long leaks about 32 nA a micron at fast_hot against
* 0.7 nA at 0.18; the nfets follow so that each column keeps one gate length.

* t = NAND(set_b, tb)
* stacked nfets at twice the minimum width to match the single pfet pull-up
xtnset t set_b tstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xtnfb tstack tb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
* the latch only drives the multiplexers
xtpset t set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xtpfb t tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26

* tb = NAND(reset_b, t)
* mirror of the t gate so t and tb switch alike
xbnreset tb reset_b bstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbnfb bstack t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbpreset tb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbpfb tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends risa_latch
