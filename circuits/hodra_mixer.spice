* Hodra passive mixer
.subckt hodra_mixer inp inn xp xn straight cross vdd vss

* complements
XMsbn straight_b straight vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two small gates
XMsbp straight_b straight vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width for even edges
XMcbn cross_b cross vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two small gates
XMcbp cross_b cross vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width for even edges

* straight gates: inp to xp, inn to xn
XMspn inp straight xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, 1.7 to 16.5 kOhm over 0.5 to 0.9 V at slow and -40 C, under 0.5% of 4 MOhm
XMspp inp straight_b xp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, twice the n width for a flat on-resistance over the swing
XMsnn inn straight xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the p side
XMsnp inn straight_b xn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the p side

* cross gates: inp to xn, inn to xp
XMcpn inp cross xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the straight gates so both signs see one resistance
XMcpp inp cross_b xn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the straight gates
XMcnn inn cross xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the straight gates
XMcnp inn cross_b xp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the straight gates
.ends hodra_mixer
