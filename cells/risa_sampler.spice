* risa sampling network for one comparator gate

.subckt risa_sampler in out track track_b vdd vss

* series resistor
* 3 kohm, narrow standard width for a small parasitic to substrate
xseries in series vss sky130_fd_pr__res_high_po w=0.69 l=5.3

* switch
* lvt pair keeps the gate under 6 kohm over 0.5 to 1.3 V at ss, 1.62 V, 0 C
* The pfet is 2 um, not 4, because 31 of them dump their channel charge onto the shared vin
* node at turn-off. At 4 um that held slice 31 2.8 mV off at the top of the range (fast_hot).
xpassn series track out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pfet_01v8_lvt minimum length is 0.35, and it alone conducts at the top of the range
xpassp series track_b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* hold capacitor
* 200 fF (10 x 10 um) holds the kick of a 50 um2 input device to a common-mode step
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends risa_sampler
