* Hodra folded-cascode OTA

.subckt hodra_ota vgp vgn outp outn ctl foldp foldn vbt vbp vbpc vbnc vdd vss

* tail
* Twelve units of the bias diode. W/L = 240 holds Vdsat near 50 mV at 1.62 V, -40 C, where the
* tail has only about 0.2 V in reset. Its copies share one mismatch draw, which only moves the
* common current.
xtail tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=12 ad=2.9 as=2.9 pd=20 ps=20

* input pair
* Each well is tied to tail to remove body effect. 1000 um2 of gate sets sigma(Vos) near 0.49 mV,
* and W/L = 250 keeps 6 uA close to weak inversion (gm/Id near 19 at 27 C).
xin1 foldp vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=2 ad=73 as=73 pd=504 ps=504
xin2 foldn vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=2 ad=73 as=73 pd=504 ps=504

* folding sinks
* Each sink is four stacks of 21.5 um devices with L = 4, 18 and 18 um in series, an effective
* L of 40 um, which halves the flicker and thermal current noise of a single L = 20 um device.
* The kit's models stop at L = 20 um. The short device at the folding node keeps its Cgd, and
* so the folding node's pole, low. The width, 1.8 times the first cut's, holds Vdsat near
* 0.245 V at ss, 125 C, so outn at 0.4 V at 125 C still leaves the cascode 108 to 114 mV. Every
* finger is its own instance.
xsink1t1 foldp ctl sinkp1b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink1m1 sinkp1b ctl sinkp1a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1s1 sinkp1a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1t2 foldp ctl sinkp2b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink1m2 sinkp2b ctl sinkp2a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1s2 sinkp2a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1t3 foldp ctl sinkp3b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink1m3 sinkp3b ctl sinkp3a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1s3 sinkp3a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1t4 foldp ctl sinkp4b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink1m4 sinkp4b ctl sinkp4a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink1s4 sinkp4a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2t1 foldn ctl sinkn1b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink2m1 sinkn1b ctl sinkn1a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2s1 sinkn1a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2t2 foldn ctl sinkn2b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink2m2 sinkn2b ctl sinkn2a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2s2 sinkn2a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2t3 foldn ctl sinkn3b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink2m3 sinkn3b ctl sinkn3a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2s3 sinkn3a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2t4 foldn ctl sinkn4b vss sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsink2m4 sinkn4b ctl sinkn4a vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsink2s4 sinkn4a ctl vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22

* nmos cascodes
* Wide to stay in weak inversion. L = 2 um, because their source capacitance sets the folding
* nodes' pole. In weak inversion a cascode keeps its output resistance only with a Vds of about
* 5 kT/q, which BSIM's Vdsat does not show. At full scale and 1.62 V it keeps about 10 kT/q at
* -40 C but only 3.1 to 3.3 kT/q at 125 C, where its incremental gain falls.
* The foldp branch drives outn, so outp - outn follows +(vgp - vgn).
xcn1 outn vbnc foldp vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=8.7 as=8.7 pd=61 ps=61
xcn2 outp vbnc foldn vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=8.7 as=8.7 pd=61 ps=61

* pmos cascodes
* L = 4 um for output resistance, wide to stay in weak inversion at the top of the swing. At
* full scale and 1.62 V they keep 10.7 to 11.3 kT/q of Vds at -40 C and 4.2 to 4.5 kT/q at 125 C.
xcp1 outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=17.4 as=17.4 pd=121 ps=121
xcp2 outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=17.4 as=17.4 pd=121 ps=121

* pmos sources
* Four units of the bias diode. W/L = 1 holds Vdsat near 0.22 to 0.24 V at 125 C, which leaves the
* cascode 142 to 153 mV with outp at 1.2 V and vdd at 1.62 V. Each unit is its own instance,
* because copies made with m share one mismatch draw.
xsrc1a srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc1b srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc1c srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc1d srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc2a srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc2b srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc2c srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsrc2d srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends hodra_ota
