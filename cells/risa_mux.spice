* risa 2:1 transmission-gate multiplexer

.subckt risa_mux t tb sel selb onehot vdd vss

* 0.18 um long, as the latch: the gate that is off holds the supply across it in power-down and
* leaks 48 times less than at 0.15 um at fast_hot

* tb passes while sel is high
* each gate passes only full rails, so small devices suffice
xselnfet tb sel onehot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
* twice the nfet width for a similar rising edge
xselpfet tb selb onehot vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26

* t passes while sel is low
* equal to the tb gate, so t and tb and the selects see equal loads
xthrunfet t selb onehot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xthrupfet t sel onehot vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends risa_mux
