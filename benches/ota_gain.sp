Hodra OTA differential DC gain
.include circuits/hodra_bias.spice
.include benches/ota_fixture.spice

.control
set num_threads=1
set checks_ok = 1

* check the operating point
op
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
echo "operating point: outp $&v(outp) outn $&v(outn) ctl $&v(ctl) vbcm $&v(vbcm) tail $&v(xdut.tail)"
if abs(out_cm - 0.8) > 0.02
  echo "error: output common mode $&out_cm is more than 20 mV from 0.8 V"
  set checks_ok = 0
end
if abs(out_dm) > 0.005
  echo "error: outputs differ by $&out_dm V"
  set checks_ok = 0
end

* gain at 1 Hz, far below the OTA's first pole and far above the probes' corner
ac lin 1 1 1
let gain = abs(v(outp) - v(outn))/abs(v(vgp) - v(vgn))
if $checks_ok = 1
  let dc_gain_db = 20*log10(gain)
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "error: operating point check failed, no figure"
end
.endc
.end
