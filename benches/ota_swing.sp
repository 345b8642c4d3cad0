Hodra OTA gain at held output levels up to full scale
.include circuits/hodra_bias.spice

* supply and bias
vsupply vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbt vbp vbpc vbnc vbd vbcm vdd 0 hodra_bias

* OTA with the load of the integrator's outputs
xdut vgp vgn outp outn ctl foldp foldn vbt vbp vbpc vbnc vdd 0 hodra_ota
cloadp outp 0 1p
cloadn outn 0 1p

* probes: DC feedback through 1 TH with the output difference forced
* Each return path carries half the held level as a DC source, so the loop settles with
* outp - outn near that level and both inputs near 0.8 V.
lfeedp outp retp 1e12
vswingp retp vgn dc 0
lfeedn outn retn 1e12
vswingn vgp retn dc 0
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
ccoupp sigp vgp 1
ccoupn sign vgn 1

* probe: common-mode loop on ctl in place of the switched-capacitor CMFB
bcmfb ctl 0 v = v(vbcm) + (v(outp) + v(outn))/2 - 0.8

* probe: the simulated temperature, for kT/q
btemperature temperature 0 v = temper

.control
set num_threads=1
set checks_ok = 1

* input error at rest
op
let held_error = v(vgp) - v(vgn)
echo "held_error_rest = $&held_error"
echo "temperature_c = $&v(temperature)"

* every held level of the model's block run, -0.8 to +0.8 V differential
* The index k names the levels in the block run's order. The cascodes' Vds come from node
* voltages, because the extraction renames the devices.
set k = 0
foreach half -0.4 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.4
  alter @vswingp[dc] = $half
  alter @vswingn[dc] = $half
  op
  let held_out = v(outp) - v(outn)
  let held_error = v(vgp) - v(vgn)
  let out_cm = (v(outp) + v(outn))/2
  echo "operating point: outp $&v(outp) outn $&v(outn) ctl $&v(ctl) foldp $&v(foldp) foldn $&v(foldn) srcp $&v(xdut.srcp) srcn $&v(xdut.srcn)"
  if abs(held_out - 2*($half)) > 0.01
    echo "error: output difference $&held_out is not within 10 mV of the held level"
    set checks_ok = 0
  end
  if abs(out_cm - 0.8) > 0.02
    echo "error: output common mode $&out_cm is more than 20 mV from 0.8 V"
    set checks_ok = 0
  end
  echo "held_out_$k = $&held_out"
  echo "held_error_$k = $&held_error"

  * cascode Vds, the foldp branch on outn and the foldn branch on outp
  let vds = v(outn) - v(foldp)
  echo "nmos_cascode_outn_vds_$k = $&vds"
  let vds = v(outp) - v(foldn)
  echo "nmos_cascode_outp_vds_$k = $&vds"
  let vds = v(xdut.srcn) - v(outn)
  echo "pmos_cascode_outn_vds_$k = $&vds"
  let vds = v(xdut.srcp) - v(outp)
  echo "pmos_cascode_outp_vds_$k = $&vds"

  * incremental gain at 1 Hz at full scale, outp high and then outn high
  if abs($half) > 0.35
    ac lin 1 1 1
    let gain_db = 20*log10(abs(v(outp) - v(outn))/abs(v(vgp) - v(vgn)))
    if $half > 0
      set gain_high = $&gain_db
    else
      set gain_low = $&gain_db
    end
  end

  let next = $k + 1
  set k = "$&next"
end

* report the worse sign
if $checks_ok = 1
  echo "gain_outp_high_db = $gain_high"
  echo "gain_outn_high_db = $gain_low"
  let swing_gain_db = $gain_high
  if $gain_low < $gain_high
    let swing_gain_db = $gain_low
  end
  echo "swing_gain_db = $&swing_gain_db"
else
  echo "error: operating point check failed, no figure"
end
.endc
.end
