Hodra input noise at 10 kHz, mixer static
.include circuits/hodra_integrator.spice
.include benches/integrator_fixture.spice

.control
set num_threads=1
set checks_ok = 1

* check the operating point
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
let cm_error = out_cm - v(vcm)
echo "operating point: outp $&v(outp) outn $&v(outn) ctl $&v(xint.ctl) vbcm $&v(xint.vbcm) vgp $&v(xint.vgp)"
if abs(cm_error) > 0.02
  echo "error: output common mode $&out_cm is more than 20 mV from vcm"
  set checks_ok = 0
end
if abs(out_dm) > 0.005
  echo "error: outputs differ by $&out_dm"
  set checks_ok = 0
end
let current_zero = i(vdiff)
set current_zero_value = "$&current_zero"

* measure one input resistor from a 10 mV step on inp
* The common-mode current from 0.7 V to the 0.8 V virtual grounds flows in both operating points.
alter vdiff dc = 0.01
op
let r_input = 0.01/abs(i(vdiff) - $current_zero_value)
set r_value = "$&r_input"
alter vdiff dc = 0
echo "input resistance $r_value ohm"

* measure the feedback capacitance at codes 0 and 15
ac lin 1 1k 1k
let c_code0 = 1/(2*pi*1e3*$r_value*abs(v(outp,outn)))
set c0_value = "$&c_code0"
alter vgain0 dc = $vdd_value
alter vgain1 dc = $vdd_value
alter vgain2 dc = $vdd_value
alter vgain3 dc = $vdd_value
ac lin 1 1k 1k
let c_code15 = 1/(2*pi*1e3*$r_value*abs(v(outp,outn)))
set c15_value = "$&c_code15"

* pick the code the trim would pick, 1.45% above nominal gain
let c_step = ($c15_value - $c0_value)/15
let c_target = 1/(1.0145*5000*$r_value)
let code = floor((c_target - $c0_value)/c_step + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
echo "feedback at code 0 $c0_value F, at code 15 $c15_value F, gain code $&code"
let bit = code
let level = 0
if bit >= 8
  let level = $vdd_value
  let bit = bit - 8
end
alter vgain3 dc = $&level
let level = 0
if bit >= 4
  let level = $vdd_value
  let bit = bit - 4
end
alter vgain2 dc = $&level
let level = 0
if bit >= 2
  let level = $vdd_value
  let bit = bit - 2
end
alter vgain1 dc = $&level
let level = 0
if bit >= 1
  let level = $vdd_value
end
alter vgain0 dc = $&level

* output common mode at offset codes 0, 16, 31
alter voff4 dc = 0
op
let cm_code0 = (v(outp) + v(outn))/2 - v(vcm)
set cm0_value = "$&cm_code0"
alter voff0 dc = $vdd_value
alter voff1 dc = $vdd_value
alter voff2 dc = $vdd_value
alter voff3 dc = $vdd_value
alter voff4 dc = $vdd_value
op
let cm_code31 = (v(outp) + v(outn))/2 - v(vcm)
set cm31_value = "$&cm_code31"
alter voff0 dc = 0
alter voff1 dc = 0
alter voff2 dc = 0
alter voff3 dc = 0
op
let cm_code16 = (v(outp) + v(outn))/2 - v(vcm)
echo "output common mode less vcm at offset codes 0, 16, 31: $cm0_value $&cm_code16 $cm31_value V"

* input-referred noise with each device's share
noise v(outp,outn) vdiff lin 1 10k 10k 1
let input_density = inoise_spectrum
print all > noise_devices.txt
if $checks_ok = 1
  let input_nv = input_density*1e9
  echo "input_nv = $&input_nv"
else
  echo "error: operating point check failed, no figure"
end
.endc
.end
