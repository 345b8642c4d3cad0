* Hodra offset trim DAC

.subckt hodra_offset_dac foldp foldn offset0 offset1 offset2 offset3 offset4 vbd vdd vss

* code complements
* Minimum inverters, because the code is static.
xinvn0 offsetb0 offset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.2 ps=1.2
xinvp0 offsetb0 offset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xinvn1 offsetb1 offset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.2 ps=1.2
xinvp1 offsetb1 offset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xinvn2 offsetb2 offset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.2 ps=1.2
xinvp2 offsetb2 offset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xinvn3 offsetb3 offset3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.2 ps=1.2
xinvp3 offsetb3 offset3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xinvn4 offsetb4 offset4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.2 ps=1.2
xinvp4 offsetb4 offset4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* binary unit sources
* A unit is 1/31 of two thirds of ibias, about 21.5 nA, so one code step moves the window output
* by about 4 mV at N = 127 and the codes span about +-66 mV at tt, over 7 sigma of the untrimmed
* spread in the mismatch run.
* Every unit is its own instance, because copies made with m share one mismatch draw.
xunit0 cell0 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit1a cell1 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit1b cell1 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit2a cell2 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit2b cell2 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit2c cell2 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit2d cell2 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3a cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3b cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3c cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3d cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3e cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3f cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3g cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit3h cell3 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4a cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4b cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4c cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4d cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4e cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4f cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4g cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4h cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4i cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4j cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4k cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4l cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4m cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4n cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4o cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
xunit4p cell4 vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6

* steering pairs
* A set bit sends its current to foldp, a clear bit to foldn, so the sum never changes. The
* switches carry nanoamperes, so minimum width is enough, and L = 0.5 um lowers their leakage.
xstp0 foldp offsetb0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstn0 foldn offset0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstp1 foldp offsetb1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstn1 foldn offset1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstp2 foldp offsetb2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstn2 foldn offset2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstp3 foldp offsetb3 cell3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstn3 foldn offset3 cell3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstp4 foldp offsetb4 cell4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2
xstn4 foldn offset4 cell4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.2 ps=1.2

.ends hodra_offset_dac
