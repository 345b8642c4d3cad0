Hodra CMFB sample and sense switch on-resistance

vsupply vdd 0 {vdd}

* one cell in each phase
xsample outp_a outn_a ctl_a vcm_a vbcm_a vdd 0 0 crp1_a crp2_a crn1_a crn2_a vdd 0 hodra_cmfb
xsense outp_b outn_b ctl_b vcm_b vbcm_b 0 vdd 0 crp1_b crp2_b crn1_b crn2_b vdd 0 hodra_cmfb

* 10 mV across every switch, centred on the swept level
vsig sig 0 0.8
vhigh high sig 5m
vlow sig low 5m
vcrp1_a high crp1_a 0
vcrp2_a high crp2_a 0
vcrn1_a high crn1_a 0
vcrn2_a high crn2_a 0
vvcm_a vcm_a low 0
vvbcm_a vbcm_a low 0
vcrp1_b high crp1_b 0
vcrp2_b high crp2_b 0
vcrn1_b high crn1_b 0
vcrn2_b high crn2_b 0
voutp_b outp_b low 0
voutn_b outn_b low 0
vctl_b ctl_b low 0

* idle terminals at the swept level
voutp_a outp_a sig 0
voutn_a outn_a sig 0
vctl_a ctl_a sig 0
vvcm_b vcm_b sig 0
vvbcm_b vbcm_b sig 0

.control
set num_threads=1
dc vsig 0.3 1.2 0.01

* each switch from its own capacitor terminal
let r_sample_p1 = 0.01/abs(i(vcrp1_a))/1000
let r_sample_p2 = 0.01/abs(i(vcrp2_a))/1000
let r_sample_n1 = 0.01/abs(i(vcrn1_a))/1000
let r_sample_n2 = 0.01/abs(i(vcrn2_a))/1000
let r_sense_p1 = 0.01/abs(i(vcrp1_b))/1000
let r_sense_p2 = 0.01/abs(i(vcrp2_b))/1000
let r_sense_n1 = 0.01/abs(i(vcrn1_b))/1000
let r_sense_n2 = 0.01/abs(i(vcrn2_b))/1000
let worst = vecmax(r_sample_p1)
let best = vecmin(r_sample_p1)
foreach switch r_sample_p2 r_sample_n1 r_sample_n2 r_sense_p1 r_sense_p2 r_sense_n1 r_sense_n2
  let high_$switch = vecmax($switch)
  let low_$switch = vecmin($switch)
  if high_$switch > worst
    let worst = high_$switch
  end
  if low_$switch < best
    let best = low_$switch
  end
end
echo "switch on-resistance from $&best to $&worst kOhm over 0.3 to 1.2 V"
echo "ron_max_kohm = $&worst"
.endc
.end
