Hodra mixer gate on-resistance over the signal range

vsupply vdd 0 {vdd}

* one mixer in each phase
xstraight inp_s inn_s xp_s xn_s vdd 0 vdd 0 hodra_mixer
xcross inp_c inn_c xp_c xn_c 0 vdd vdd 0 hodra_mixer

* 10 mV across every gate, centred on the swept signal level
vsig sig 0 0.7
vhigh high sig 5m
vlow sig low 5m
vinp_s high inp_s 0
vinn_s high inn_s 0
vinp_c high inp_c 0
vinn_c high inn_c 0
vxp_s xp_s low 0
vxn_s xn_s low 0
vxp_c xp_c low 0
vxn_c xn_c low 0

.control
set num_threads=1
dc vsig 0.5 0.9 0.01

* each gate on its own output
let r_straight_p = 0.01/abs(i(vxp_s))/1000
let r_straight_n = 0.01/abs(i(vxn_s))/1000
let r_cross_p = 0.01/abs(i(vxn_c))/1000
let r_cross_n = 0.01/abs(i(vxp_c))/1000
let worst = vecmax(r_straight_p)
let best = vecmin(r_straight_p)
foreach gate r_straight_n r_cross_p r_cross_n
  let high_$gate = vecmax($gate)
  let low_$gate = vecmin($gate)
  if high_$gate > worst
    let worst = high_$gate
  end
  if low_$gate < best
    let best = low_$gate
  end
end
echo "gate on-resistance from $&best to $&worst kOhm over 0.5 to 0.9 V"
echo "ron_max_kohm = $&worst"
.endc
.end
