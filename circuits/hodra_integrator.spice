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

* passives
xres xp xn vgp vgn vss hodra_input_resistors
xcaps vgp vgn outp outn tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 ctl crp1 crp2 crn1 crn2 vss hodra_feedback_caps

* wire load estimates
cwop outp vss 20f
cwon outn vss 20f
cwgp vgp vss 10f
cwgn vgn vss 10f
cwfp foldp vss 10f
cwfn foldn vss 10f
cwctl ctl vss 10f

.ends hodra_integrator
