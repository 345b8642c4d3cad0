Hodra OTA incremental gain at full-scale output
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
* Each return path carries half the swing as a DC source, so the loop settles with
* outp - outn near 2*swing and both inputs near 0.8 V.
.param swing = 0.4
lfeedp outp retp 1e12
vswingp retp vgn dc {swing}
lfeedn outn retn 1e12
vswingn vgp retn dc {swing}
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
ccoupp sigp vgp 1
ccoupn sign vgn 1

* probe: common-mode loop on ctl in place of the switched-capacitor CMFB
bcmfb ctl 0 v = v(vbcm) + (v(outp) + v(outn))/2 - 0.8

.control
set num_threads=1
set checks_ok = 1

* gain at 1 Hz with outp high, then with outn high
foreach level 0.4 -0.4
  alter @vswingp[dc] = $level
  alter @vswingn[dc] = $level
  op
  let out_dm = v(outp) - v(outn)
  let out_cm = (v(outp) + v(outn))/2
  echo "operating point: outp $&v(outp) outn $&v(outn) ctl $&v(ctl) foldp $&v(foldp) foldn $&v(foldn)"
  if abs(out_dm - 2*$level) > 0.01
    echo "error: output difference $&out_dm is not within 10 mV of full scale"
    set checks_ok = 0
  end
  if abs(out_cm - 0.8) > 0.02
    echo "error: output common mode $&out_cm is more than 20 mV from 0.8 V"
    set checks_ok = 0
  end
  ac lin 1 1 1
  let gain_db = 20*log10(abs(v(outp) - v(outn))/abs(v(vgp) - v(vgn)))
  if $level > 0
    set gain_high = $&gain_db
  else
    set gain_low = $&gain_db
  end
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
