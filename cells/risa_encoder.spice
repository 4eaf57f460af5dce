* risa_encoder: fat-tree OR encoder, onehot1..31 to code0..4

.subckt risa_encoder onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ code0 code1 code2 code3 code4 vdd vss

* Every code bit is a NOR4 level and a NAND4. A onehot line drives one gate pair
* in each bit it sets, so its load is one to five min-size gate pairs.

* code0 = OR of onehot 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31

* nor4 of onehot 1 3 5 7
xn0_0_0 nor0_0 onehot1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_0_1 nor0_0 onehot3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_0_2 nor0_0 onehot5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_0_3 nor0_0 onehot7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_0_0 nor0_0_p1 onehot1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_0_1 nor0_0_p2 onehot3 nor0_0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_0_2 nor0_0_p3 onehot5 nor0_0_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_0_3 nor0_0 onehot7 nor0_0_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 9 11 13 15
xn0_1_0 nor0_1 onehot9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_1_1 nor0_1 onehot11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_1_2 nor0_1 onehot13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_1_3 nor0_1 onehot15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_1_0 nor0_1_p1 onehot9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_1_1 nor0_1_p2 onehot11 nor0_1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_1_2 nor0_1_p3 onehot13 nor0_1_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_1_3 nor0_1 onehot15 nor0_1_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 17 19 21 23
xn0_2_0 nor0_2 onehot17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_2_1 nor0_2 onehot19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_2_2 nor0_2 onehot21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_2_3 nor0_2 onehot23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_2_0 nor0_2_p1 onehot17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_2_1 nor0_2_p2 onehot19 nor0_2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_2_2 nor0_2_p3 onehot21 nor0_2_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_2_3 nor0_2 onehot23 nor0_2_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 25 27 29 31
xn0_3_0 nor0_3 onehot25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_3_1 nor0_3 onehot27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_3_2 nor0_3 onehot29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn0_3_3 nor0_3 onehot31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_3_0 nor0_3_p1 onehot25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_3_1 nor0_3_p2 onehot27 nor0_3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_3_2 nor0_3_p3 onehot29 nor0_3_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_3_3 nor0_3 onehot31 nor0_3_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nand4 to code0
xn0_0 code0 nor0_0 code0_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn0_1 code0_n1 nor0_1 code0_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn0_2 code0_n2 nor0_2 code0_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn0_3 code0_n3 nor0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp0_0 code0 nor0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_1 code0 nor0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_2 code0 nor0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp0_3 code0 nor0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power

* code1 = OR of onehot 2 3 6 7 10 11 14 15 18 19 22 23 26 27 30 31

* nor4 of onehot 2 3 6 7
xn1_0_0 nor1_0 onehot2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_0_1 nor1_0 onehot3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_0_2 nor1_0 onehot6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_0_3 nor1_0 onehot7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_0_0 nor1_0_p1 onehot2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_0_1 nor1_0_p2 onehot3 nor1_0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_0_2 nor1_0_p3 onehot6 nor1_0_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_0_3 nor1_0 onehot7 nor1_0_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 10 11 14 15
xn1_1_0 nor1_1 onehot10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_1_1 nor1_1 onehot11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_1_2 nor1_1 onehot14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_1_3 nor1_1 onehot15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_1_0 nor1_1_p1 onehot10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_1_1 nor1_1_p2 onehot11 nor1_1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_1_2 nor1_1_p3 onehot14 nor1_1_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_1_3 nor1_1 onehot15 nor1_1_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 18 19 22 23
xn1_2_0 nor1_2 onehot18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_2_1 nor1_2 onehot19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_2_2 nor1_2 onehot22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_2_3 nor1_2 onehot23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_2_0 nor1_2_p1 onehot18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_2_1 nor1_2_p2 onehot19 nor1_2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_2_2 nor1_2_p3 onehot22 nor1_2_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_2_3 nor1_2 onehot23 nor1_2_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 26 27 30 31
xn1_3_0 nor1_3 onehot26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_3_1 nor1_3 onehot27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_3_2 nor1_3 onehot30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn1_3_3 nor1_3 onehot31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_3_0 nor1_3_p1 onehot26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_3_1 nor1_3_p2 onehot27 nor1_3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_3_2 nor1_3_p3 onehot30 nor1_3_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_3_3 nor1_3 onehot31 nor1_3_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nand4 to code1
xn1_0 code1 nor1_0 code1_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn1_1 code1_n1 nor1_1 code1_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn1_2 code1_n2 nor1_2 code1_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn1_3 code1_n3 nor1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp1_0 code1 nor1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_1 code1 nor1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_2 code1 nor1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp1_3 code1 nor1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power

* code2 = OR of onehot 4 5 6 7 12 13 14 15 20 21 22 23 28 29 30 31

* nor4 of onehot 4 5 6 7
xn2_0_0 nor2_0 onehot4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_0_1 nor2_0 onehot5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_0_2 nor2_0 onehot6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_0_3 nor2_0 onehot7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_0_0 nor2_0_p1 onehot4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_0_1 nor2_0_p2 onehot5 nor2_0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_0_2 nor2_0_p3 onehot6 nor2_0_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_0_3 nor2_0 onehot7 nor2_0_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 12 13 14 15
xn2_1_0 nor2_1 onehot12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_1_1 nor2_1 onehot13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_1_2 nor2_1 onehot14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_1_3 nor2_1 onehot15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_1_0 nor2_1_p1 onehot12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_1_1 nor2_1_p2 onehot13 nor2_1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_1_2 nor2_1_p3 onehot14 nor2_1_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_1_3 nor2_1 onehot15 nor2_1_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 20 21 22 23
xn2_2_0 nor2_2 onehot20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_2_1 nor2_2 onehot21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_2_2 nor2_2 onehot22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_2_3 nor2_2 onehot23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_2_0 nor2_2_p1 onehot20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_2_1 nor2_2_p2 onehot21 nor2_2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_2_2 nor2_2_p3 onehot22 nor2_2_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_2_3 nor2_2 onehot23 nor2_2_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 28 29 30 31
xn2_3_0 nor2_3 onehot28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_3_1 nor2_3 onehot29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_3_2 nor2_3 onehot30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn2_3_3 nor2_3 onehot31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_3_0 nor2_3_p1 onehot28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_3_1 nor2_3_p2 onehot29 nor2_3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_3_2 nor2_3_p3 onehot30 nor2_3_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_3_3 nor2_3 onehot31 nor2_3_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nand4 to code2
xn2_0 code2 nor2_0 code2_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn2_1 code2_n1 nor2_1 code2_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn2_2 code2_n2 nor2_2 code2_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn2_3 code2_n3 nor2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp2_0 code2 nor2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_1 code2 nor2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_2 code2 nor2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp2_3 code2 nor2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power

* code3 = OR of onehot 8 9 10 11 12 13 14 15 24 25 26 27 28 29 30 31

* nor4 of onehot 8 9 10 11
xn3_0_0 nor3_0 onehot8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_0_1 nor3_0 onehot9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_0_2 nor3_0 onehot10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_0_3 nor3_0 onehot11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_0_0 nor3_0_p1 onehot8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_0_1 nor3_0_p2 onehot9 nor3_0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_0_2 nor3_0_p3 onehot10 nor3_0_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_0_3 nor3_0 onehot11 nor3_0_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 12 13 14 15
xn3_1_0 nor3_1 onehot12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_1_1 nor3_1 onehot13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_1_2 nor3_1 onehot14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_1_3 nor3_1 onehot15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_1_0 nor3_1_p1 onehot12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_1_1 nor3_1_p2 onehot13 nor3_1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_1_2 nor3_1_p3 onehot14 nor3_1_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_1_3 nor3_1 onehot15 nor3_1_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 24 25 26 27
xn3_2_0 nor3_2 onehot24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_2_1 nor3_2 onehot25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_2_2 nor3_2 onehot26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_2_3 nor3_2 onehot27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_2_0 nor3_2_p1 onehot24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_2_1 nor3_2_p2 onehot25 nor3_2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_2_2 nor3_2_p3 onehot26 nor3_2_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_2_3 nor3_2 onehot27 nor3_2_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 28 29 30 31
xn3_3_0 nor3_3 onehot28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_3_1 nor3_3 onehot29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_3_2 nor3_3 onehot30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn3_3_3 nor3_3 onehot31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_3_0 nor3_3_p1 onehot28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_3_1 nor3_3_p2 onehot29 nor3_3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_3_2 nor3_3_p3 onehot30 nor3_3_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_3_3 nor3_3 onehot31 nor3_3_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nand4 to code3
xn3_0 code3 nor3_0 code3_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn3_1 code3_n1 nor3_1 code3_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn3_2 code3_n2 nor3_2 code3_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn3_3 code3_n3 nor3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp3_0 code3 nor3_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_1 code3 nor3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_2 code3 nor3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp3_3 code3 nor3_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power

* code4 = OR of onehot 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

* nor4 of onehot 16 17 18 19
xn4_0_0 nor4_0 onehot16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_0_1 nor4_0 onehot17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_0_2 nor4_0 onehot18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_0_3 nor4_0 onehot19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_0_0 nor4_0_p1 onehot16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_0_1 nor4_0_p2 onehot17 nor4_0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_0_2 nor4_0_p3 onehot18 nor4_0_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_0_3 nor4_0 onehot19 nor4_0_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 20 21 22 23
xn4_1_0 nor4_1 onehot20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_1_1 nor4_1 onehot21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_1_2 nor4_1 onehot22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_1_3 nor4_1 onehot23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_1_0 nor4_1_p1 onehot20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_1_1 nor4_1_p2 onehot21 nor4_1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_1_2 nor4_1_p3 onehot22 nor4_1_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_1_3 nor4_1 onehot23 nor4_1_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 24 25 26 27
xn4_2_0 nor4_2 onehot24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_2_1 nor4_2 onehot25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_2_2 nor4_2 onehot26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_2_3 nor4_2 onehot27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_2_0 nor4_2_p1 onehot24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_2_1 nor4_2_p2 onehot25 nor4_2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_2_2 nor4_2_p3 onehot26 nor4_2_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_2_3 nor4_2 onehot27 nor4_2_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nor4 of onehot 28 29 30 31
xn4_3_0 nor4_3 onehot28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_3_1 nor4_3 onehot29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_3_2 nor4_3 onehot30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xn4_3_3 nor4_3 onehot31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_3_0 nor4_3_p1 onehot28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_3_1 nor4_3_p2 onehot29 nor4_3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_3_2 nor4_3_p3 onehot30 nor4_3_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_3_3 nor4_3 onehot31 nor4_3_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget

* nand4 to code4
xn4_0 code4 nor4_0 code4_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn4_1 code4_n1 nor4_1 code4_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn4_2 code4_n2 nor4_2 code4_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xn4_3 code4_n3 nor4_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, the 4-stack fits the 15 ns budget
xp4_0 code4 nor4_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_1 code4 nor4_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_2 code4 nor4_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power
xp4_3 code4 nor4_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size for low power

* wire load estimates
cw_onehot1 onehot1 vss 2f
cw_onehot2 onehot2 vss 2f
cw_onehot3 onehot3 vss 2f
cw_onehot4 onehot4 vss 2f
cw_onehot5 onehot5 vss 2f
cw_onehot6 onehot6 vss 2f
cw_onehot7 onehot7 vss 2f
cw_onehot8 onehot8 vss 2f
cw_onehot9 onehot9 vss 2f
cw_onehot10 onehot10 vss 2f
cw_onehot11 onehot11 vss 2f
cw_onehot12 onehot12 vss 2f
cw_onehot13 onehot13 vss 2f
cw_onehot14 onehot14 vss 2f
cw_onehot15 onehot15 vss 2f
cw_onehot16 onehot16 vss 2f
cw_onehot17 onehot17 vss 2f
cw_onehot18 onehot18 vss 2f
cw_onehot19 onehot19 vss 2f
cw_onehot20 onehot20 vss 2f
cw_onehot21 onehot21 vss 2f
cw_onehot22 onehot22 vss 2f
cw_onehot23 onehot23 vss 2f
cw_onehot24 onehot24 vss 2f
cw_onehot25 onehot25 vss 2f
cw_onehot26 onehot26 vss 2f
cw_onehot27 onehot27 vss 2f
cw_onehot28 onehot28 vss 2f
cw_onehot29 onehot29 vss 2f
cw_onehot30 onehot30 vss 2f
cw_onehot31 onehot31 vss 2f
cw_nor0_0 nor0_0 vss 1f
cw_nor0_1 nor0_1 vss 1f
cw_nor0_2 nor0_2 vss 1f
cw_nor0_3 nor0_3 vss 1f
cw_nor1_0 nor1_0 vss 1f
cw_nor1_1 nor1_1 vss 1f
cw_nor1_2 nor1_2 vss 1f
cw_nor1_3 nor1_3 vss 1f
cw_nor2_0 nor2_0 vss 1f
cw_nor2_1 nor2_1 vss 1f
cw_nor2_2 nor2_2 vss 1f
cw_nor2_3 nor2_3 vss 1f
cw_nor3_0 nor3_0 vss 1f
cw_nor3_1 nor3_1 vss 1f
cw_nor3_2 nor3_2 vss 1f
cw_nor3_3 nor3_3 vss 1f
cw_nor4_0 nor4_0 vss 1f
cw_nor4_1 nor4_1 vss 1f
cw_nor4_2 nor4_2 vss 1f
cw_nor4_3 nor4_3 vss 1f
cw_code0 code0 vss 3f
cw_code1 code1 vss 3f
cw_code2 code2 vss 3f
cw_code3 code3 vss 3f
cw_code4 code4 vss 3f
.ends risa_encoder
