* Hodra integrator core

.subckt hodra_integrator xp xn outp outn ota_outp ota_outn vcm ibias reset phi_a phi_b precharge
+ offset0 offset1 offset2 offset3 offset4 gain0 gain1 gain2 gain3 vdd vss

* cells
xbias ibias vbt vbp vbpc vbnc vbd vbcm vdd vss hodra_bias
* The OTA's outputs leave as ports of their own, joined to outp and outn by the channel,
* so that the loop bench can break both loops there.
xota vgp vgn ota_outp ota_outn ctl foldp foldn vbt vbp vbpc vbnc vdd vss hodra_ota
xdac foldp foldn offset0 offset1 offset2 offset3 offset4 vbd vdd vss hodra_offset_dac
xreset vgp vgn outp outn reset vdd vss hodra_reset
xcmfb outp outn ctl vcm vbcm phi_a phi_b precharge crp1 crp2 crn1 crn2 vdd vss hodra_cmfb
xbank vgp vgn outp outn gain0 gain1 gain2 gain3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 vdd vss hodra_gain_bank

* input resistors
* Each 4 MOhm is eight 500 kOhm segments, because the model lumps its poly capacitance at the ends
* and only a split resistor shows the distributed delay. The narrowest width keeps that
* capacitance small.
xrp0 xp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp3 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp4 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp5 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp6 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp7 rp7 vgp vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn0 xn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn3 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn4 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn5 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn6 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn7 rn7 vgn vss sky130_fd_pr__res_high_po w=0.35 l=501.6

* feedback capacitors
* 39.9 pF fixed plus 1.53 pF binary steps. The slow corner needs code 0 and tt code 6 to land on
* the trim's aim at 27 C, and the fast corner lands at 14.85, so each corner is centred on a code.
xcfp vgp outn sky130_fd_pr__cap_mim_m3_1 w=141.12 l=141.12
xcfn vgn outp sky130_fd_pr__cap_mim_m3_1 w=141.12 l=141.12

* gain trim capacitors
* Binary, so the code is monotonic. The step is 3.8% of the gain at code 0 and 2.4% at code 15.
xctp0 tp0 outn sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
xctn0 tn0 outp sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
xctp1 tp1 outn sky130_fd_pr__cap_mim_m3_1 w=38.99 l=38.99
xctn1 tn1 outp sky130_fd_pr__cap_mim_m3_1 w=38.99 l=38.99
xctp2 tp2 outn sky130_fd_pr__cap_mim_m3_1 w=55.2 l=55.2
xctn2 tn2 outp sky130_fd_pr__cap_mim_m3_1 w=55.2 l=55.2
xctp3 tp3 outn sky130_fd_pr__cap_mim_m3_1 w=78.13 l=78.13
xctn3 tn3 outp sky130_fd_pr__cap_mim_m3_1 w=78.13 l=78.13

* cmfb capacitors
* Cs is 1 pF against about 22 pF of sink gates on ctl. Cr at Cs/4 refreshes Cs over a few
* chips with little ripple on ctl.
xcsp outp ctl sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn outn ctl sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrp crp1 crp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrn crn1 crn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire load estimates
cwop outp vss 20f
cwon outn vss 20f
cwgp vgp vss 10f
cwgn vgn vss 10f
cwfp foldp vss 10f
cwfn foldn vss 10f
cwctl ctl vss 10f

.ends hodra_integrator
