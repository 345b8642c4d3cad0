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
* Each sink is two 48/20 devices in series, an effective L of 40 um, which halves the
* flicker and thermal current noise of a single L = 20 um device at the same Vdsat (about
* 0.23 V). The kit's models stop at L = 20 um. Every 48/20 device is two 24/20 fingers,
* drawn common-centroid with the other side's, and each finger is its own instance.
xsink1a foldp ctl sinkp vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink1b foldp ctl sinkp vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink1sa sinkp ctl vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink1sb sinkp ctl vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink2a foldn ctl sinkn vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink2b foldn ctl sinkn vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink2sa sinkn ctl vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25
xsink2sb sinkn ctl vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=3.5 as=3.5 pd=25 ps=25

* nmos cascodes
* L = 2 um for output resistance. The foldp branch drives outn, so outp - outn follows
* +(vgp - vgn).
xcn1 outn vbnc foldp vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=21 ps=21
xcn2 outp vbnc foldn vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=21 ps=21

* pmos cascodes
* L = 2 um for output resistance, wide for a low Vdsat at the top of the swing.
xcp1 outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=5.8 as=5.8 pd=42 ps=42
xcp2 outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=5.8 as=5.8 pd=42 ps=42

* pmos sources
* Four units of the bias diode's own width, because narrow lvt devices carry more current per
* width. Low W/L keeps their gm and noise down. Vdsat is near 0.18 V at 1.62 V, -40 C. Each
* unit is its own instance, because copies made with m share one mismatch draw.
xsrc1a srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc1b srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc1c srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc1d srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc2a srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc2b srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc2c srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsrc2d srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6

.ends hodra_ota
