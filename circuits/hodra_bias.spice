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
xdp dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdpk vbp vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=4.4 as=4.4 pd=31 ps=31

* pmos cascode bias
* A cascode replica on a narrow source replica. The replica's Vsd tracks a source's Vdsat over
* temperature, so srcp and srcn sit 32 to 49 mV above the sources' Vdsat at 1.62 V, -40 and
* 125 C, tt, ss and ff, with the outputs at rest or at 0.4 and 1.2 V (schematic, operating
* points of the ota_swing bench).
xmpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdpc vbpc vbpc pcas vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=4.4 as=4.4 pd=31 ps=31
xdps pcas vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=4 ad=0.49 as=0.49 pd=4.3 ps=4.3

* nmos cascode bias
* A cascode replica at the cascodes' current density on a sink replica. The sink replica's gate
* sits at vbnc, so it runs in triode with a Vds that follows the sinks' Vdsat over temperature.
* Its width sets the folding nodes 34 to 56 mV above the sinks' Vdsat (schematic, same points as
* above). With outn at 0.4 V at 125 C that leaves the cascode 3.1 to 3.3 kT/q of Vds (extracted
* OTA), short of the 5 kT/q that a weak-inversion cascode needs, so its gain is least there.
xsnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdnc vbnc vbnc ncas vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=2.2 as=2.2 pd=16 ps=16
xdns ncas vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=20 ad=0.73 as=0.73 pd=5.6 ps=5.6

* dac bias, 31 units at two thirds of ibias
* The diode's copies share one draw, which only scales every step alike, and the trim measures
* the steps it uses. The layout draws the copies as 31 fingers around the replica's four.
xmd1 vbd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmd2 vbd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xdd vbd vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=31 ad=0.29 as=0.29 pd=2.6 ps=2.6

* sink replica at 1/4
* It carries a quarter of the tail's half, of a branch and of the DAC's common-mode share, so
* ctl equals vbcm when the output common mode sits at vcm. Its pmos cascode matches the drain
* voltage of the OTA's sources. Its two cascodes are written as the fingers that the layout
* draws, because the kit's models bin by finger width.
xrt rsrc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=4.4 as=4.4 pd=30.6 ps=30.6
xrp rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrka vbcm vbpc rsrc vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=3.6 as=3.6 pd=26 ps=26
xrkb vbcm vbpc rsrc vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=3.6 as=3.6 pd=26 ps=26
xrkc vbcm vbpc rsrc vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=3.6 as=3.6 pd=26 ps=26
xrd vbcm vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrca vbcm vbnc rfold vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrcb vbcm vbnc rfold vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrs rfold vbcm rsinkt vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22.5 ps=22.5
xrm rsinkt vbcm rsink vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22.5 ps=22.5
xrss rsink vbcm vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22.5 ps=22.5

.ends hodra_bias
