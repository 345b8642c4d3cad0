Hodra OTA node capacitance of the folding nodes and the source nodes
.include circuits/hodra_bias.spice
.include benches/ota_fixture.spice

* probes: one AC drive on each node through 1 F, open at DC
* Only one drive is on at a time. At 1 GHz the capacitive current is over ten times the
* conductive one, so the imaginary part of the current gives the node's capacitance.
vdrive_foldp drive_foldp 0 dc 0 ac 0
cdrive_foldp drive_foldp foldp 1
vdrive_foldn drive_foldn 0 dc 0 ac 0
cdrive_foldn drive_foldn foldn 1
vdrive_srcp drive_srcp 0 dc 0 ac 0
cdrive_srcp drive_srcp xdut.srcp 1
vdrive_srcn drive_srcn 0 dc 0 ac 0
cdrive_srcn drive_srcn xdut.srcn 1

.control
set num_threads=1
set checks_ok = 1

* check the operating point
op
let out_cm = (v(outp) + v(outn))/2
echo "operating point: outp $&v(outp) outn $&v(outn) foldp $&v(foldp) foldn $&v(foldn) srcp $&v(xdut.srcp) srcn $&v(xdut.srcn)"
if abs(out_cm - 0.8) > 0.02
  echo "error: output common mode $&out_cm is more than 20 mV from 0.8 V"
  set checks_ok = 0
end

* measure each node alone, with the input's drive off
alter @vsig[acmag] = 0

* drive foldp
alter @vdrive_foldp[acmag] = 1
ac lin 1 1g 1g
let cap_ff = abs(imag(i(vdrive_foldp)))/(2*pi*1e9)*1e15
let loss = abs(real(i(vdrive_foldp)))/(abs(imag(i(vdrive_foldp))) + 1e-30)
if loss > 0.1
  echo "error: the current into foldp is not capacitive, real/imaginary $&loss"
  set checks_ok = 0
end
set cap_foldp = "$&cap_ff"
echo "foldp capacitance $&cap_ff fF"
alter @vdrive_foldp[acmag] = 0

* drive foldn
alter @vdrive_foldn[acmag] = 1
ac lin 1 1g 1g
let cap_ff = abs(imag(i(vdrive_foldn)))/(2*pi*1e9)*1e15
let loss = abs(real(i(vdrive_foldn)))/(abs(imag(i(vdrive_foldn))) + 1e-30)
if loss > 0.1
  echo "error: the current into foldn is not capacitive, real/imaginary $&loss"
  set checks_ok = 0
end
set cap_foldn = "$&cap_ff"
echo "foldn capacitance $&cap_ff fF"
alter @vdrive_foldn[acmag] = 0

* drive srcp
alter @vdrive_srcp[acmag] = 1
ac lin 1 1g 1g
let cap_ff = abs(imag(i(vdrive_srcp)))/(2*pi*1e9)*1e15
let loss = abs(real(i(vdrive_srcp)))/(abs(imag(i(vdrive_srcp))) + 1e-30)
if loss > 0.1
  echo "error: the current into srcp is not capacitive, real/imaginary $&loss"
  set checks_ok = 0
end
set cap_srcp = "$&cap_ff"
echo "srcp capacitance $&cap_ff fF"
alter @vdrive_srcp[acmag] = 0

* drive srcn
alter @vdrive_srcn[acmag] = 1
ac lin 1 1g 1g
let cap_ff = abs(imag(i(vdrive_srcn)))/(2*pi*1e9)*1e15
let loss = abs(real(i(vdrive_srcn)))/(abs(imag(i(vdrive_srcn))) + 1e-30)
if loss > 0.1
  echo "error: the current into srcn is not capacitive, real/imaginary $&loss"
  set checks_ok = 0
end
set cap_srcn = "$&cap_ff"
echo "srcn capacitance $&cap_ff fF"
alter @vdrive_srcn[acmag] = 0

* compare each pair
if $checks_ok = 1
  let fold_mismatch_pct = 200*abs($cap_foldp - $cap_foldn)/($cap_foldp + $cap_foldn)
  let source_mismatch_pct = 200*abs($cap_srcp - $cap_srcn)/($cap_srcp + $cap_srcn)
  echo "fold_cap_p_ff = $cap_foldp"
  echo "fold_cap_n_ff = $cap_foldn"
  echo "source_cap_p_ff = $cap_srcp"
  echo "source_cap_n_ff = $cap_srcn"
  echo "fold_mismatch_pct = $&fold_mismatch_pct"
  echo "source_mismatch_pct = $&source_mismatch_pct"
else
  echo "error: a check failed, no figure"
end
.endc
.end
