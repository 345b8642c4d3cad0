Hodra reset switch on-resistance at the reset level

vsupply vdd 0 {vdd}
xdut vgp vgn outp outn vdd vdd 0 hodra_reset

* 10 mV across each gate, centred on 0.8 V
vhigh high 0 0.805
vlow low 0 0.795
vvgp high vgp 0
vvgn high vgn 0
voutn outn low 0
voutp outp low 0

.control
set num_threads=1
op
let r_p = 0.01/abs(i(voutn))/1000
let r_n = 0.01/abs(i(voutp))/1000
let worst = r_p
if r_n > worst
  let worst = r_n
end
echo "gate on-resistance $&r_p kOhm from vgp, $&r_n kOhm from vgn"
echo "ron_kohm = $&worst"
.endc
.end
