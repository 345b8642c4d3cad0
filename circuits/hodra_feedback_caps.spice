* Hodra feedback and CMFB capacitors

.subckt hodra_feedback_caps vgp vgn outp outn tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 ctl crp1 crp2 crn1 crn2 vss

* feedback capacitors
* Cf is 21 units and each bank bit 1, 2, 4 or 8 units of one 29.85 um square, so the perimeter
* term grows with the area and the bank stays binary at every corner. The unit puts the slow and
* fast corners' codes one code inside each end of the bank with the kit's perimeter coefficients.
* Top plates face the virtual grounds and the bank's free plates.
xcfp0 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp9 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp10 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp11 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp12 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp13 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp14 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp15 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp16 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp17 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp18 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp19 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfp20 vgp outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn0 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn9 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn10 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn11 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn12 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn13 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn14 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn15 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn16 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn17 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn18 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn19 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfn20 vgn outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* gain trim capacitors
xctp0_0 tp0 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp1_0 tp1 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp1_1 tp1 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp2_0 tp2 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp2_1 tp2 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp2_2 tp2 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp2_3 tp2 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_0 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_1 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_2 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_3 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_4 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_5 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_6 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctp3_7 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn0_0 tn0 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn1_0 tn1 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn1_1 tn1 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn2_0 tn2 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn2_1 tn2 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn2_2 tn2 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn2_3 tn2 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_0 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_1 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_2 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_3 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_4 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_5 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_6 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xctn3_7 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* cmfb capacitors
* Cs is four units of Cr's 11.03 um square, so the 4:1 ratio holds at every corner. Cs at 1 pF
* faces about 22 pF of sink gates on ctl, and Cr refreshes it over a few chips with little ripple.
xcsp0 outp ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1 outp ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 outp ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 outp ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn0 outn ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 outn ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 outn ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 outn ctl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrp crp1 crp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrn crn1 crn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummies
* The ring and the centre row of the main array hold 49 units of 29.85 um, and the CMFB row
* ends in one unit of 11.03 um each side. Both plates are on vss.
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=49
xdummy_cmfb vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2

.ends hodra_feedback_caps
