* Hodra integrator fixture, mixer straight

* supply and references
vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10k
iref vdd ibias 1u

* sensor through 1 kOhm a side
vcmin sensor_cm 0 0.7
vdiff inp_source sensor_cm dc 0 ac 1
rinp inp_source inp 1k
rinn sensor_cm inn 1k

* mixer held straight, CMFB held in its sensing phase
xmix inp inn xp xn vdd 0 vdd 0 hodra_mixer
xint xp xn outp outn outp outn vcm ibias 0 0 phi_b 0
+ offset0 offset1 offset2 offset3 offset4 gain0 gain1 gain2 gain3 vdd 0 hodra_integrator
vphib phi_b 0 {vdd}
cloadp outp 0 1p
cloadn outn 0 1p

* trim pins, offset at mid code
voff0 offset0 0 0
voff1 offset1 0 0
voff2 offset2 0 0
voff3 offset3 0 0
voff4 offset4 0 {vdd}
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vgain3 gain3 0 0

* probes: DC anchors of the open integrator, 1 GH, invisible at 10 kHz
* One anchor holds ctl at the output midpoint less vcm - vbcm. A pair of anchors, one across
* each sensing capacitor, would tie outp to outn at DC and hide the offset.
lanchor_p outp xint.vgn 1e9
lanchor_n outn xint.vgp 1e9
bsense sense 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(xint.vbcm)
lsense sense xint.ctl 1e9
