* Hodra bias generator

.subckt hodra_bias ibias vbt vbp vbpc vbnc vbd vbcm vdd vss

* reference diode
* Three equal devices share the 1 uA, so each copy of one carries exactly a third. L = 8 um
* keeps the mirrors accurate at low drain voltage.
xref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xref3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6

* tail bias, 1/12 of the tail
* Not cascoded, because the tail's own Vsd moves with the input common mode.
xmt vbt ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdt vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* source bias, 1/4 of an output branch
* The cascode gives the mirror the drain voltage of the OTA's own sources.
xmp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdp dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdpk vbp vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

* pmos cascode bias
* Strong inversion at W/L = 0.17 puts vbpc about 0.35 V below a cascode's own gate voltage,
* which is the Vsd the pmos sources need.
xmpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6

* nmos cascode bias
* W/L = 0.056 sets the folding nodes about 80 mV above the sinks' Vdsat.
xsnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.7 ps=1.7

* dac bias, 31 units at two thirds of ibias
* The diode's copies share one draw, which only scales every step alike, and the trim measures
* the steps it uses.
xmd1 vbd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmd2 vbd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdd vbd vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=31 ad=0.29 as=0.29 pd=2.6 ps=2.6

* sink replica at 1/4
* It carries a quarter of the tail's half, of a branch and of the DAC's common-mode share, so
* ctl equals vbcm when the output common mode sits at vcm. Its pmos cascode matches the drain
* voltage of the OTA's sources.
xrt rsrc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=4.4 as=4.4 pd=30.6 ps=30.6
xrp rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xrk vbcm vbpc rsrc vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 ad=3.6 as=3.6 pd=26 ps=26
xrd vbcm vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrc vbcm vbnc rfold vss sky130_fd_pr__nfet_01v8 w=13 l=2 ad=1.9 as=1.9 pd=14 ps=14
xrs rfold vbcm rsink vss sky130_fd_pr__nfet_01v8 w=12 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrss rsink vbcm vss vss sky130_fd_pr__nfet_01v8 w=12 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6

.ends hodra_bias
