* Hodra OTA fixture, DC feedback through 1 TH

* supply and bias
vsupply vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbt vbp vbpc vbnc vbd vbcm vdd 0 hodra_bias

* OTA with the load of the integrator's outputs
xdut vgp vgn outp outn ctl foldp foldn vbt vbp vbpc vbnc vdd 0 hodra_ota
cloadp outp 0 1p
cloadn outn 0 1p

* probes: differential DC feedback through 1 TH, open above a microhertz
* Each output returns to the opposite input, so the operating point is the OTA's own, with
* the inputs at the output common mode and only the systematic offset between the outputs.
lfeedp outp vgn 1e12
lfeedn outn vgp 1e12
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
ccoupp sigp vgp 1
ccoupn sign vgn 1

* probe: common-mode loop on ctl in place of the switched-capacitor CMFB
* It moves ctl from vbcm by the output common mode's error against 0.8 V.
bcmfb ctl 0 v = v(vbcm) + (v(outp) + v(outn))/2 - 0.8
