Hodra feedback capacitors, extracted and schematic

* bank at codes 0, 1, 2, 4, 8 and 15, extracted (e) and schematic (s)
* A set bit's top plate joins the virtual ground and a clear bit's is parked on its own output,
* as the channel's trim switches place them. Both sides take the same code, every copy shares
* the two drives, and ctl, the Cr plates and vss are grounded.
vdrivep drivep 0 dc 0 ac 0
vdriven driven 0 dc 0 ac 0

xe0 drivep driven op_e0 on_e0 on_e0 on_e0 on_e0 on_e0 op_e0 op_e0 op_e0 op_e0 0 0 0 0 0 0 hodra_feedback_caps
xe1 drivep driven op_e1 on_e1 drivep on_e1 on_e1 on_e1 driven op_e1 op_e1 op_e1 0 0 0 0 0 0 hodra_feedback_caps
xe2 drivep driven op_e2 on_e2 on_e2 drivep on_e2 on_e2 op_e2 driven op_e2 op_e2 0 0 0 0 0 0 hodra_feedback_caps
xe4 drivep driven op_e4 on_e4 on_e4 on_e4 drivep on_e4 op_e4 op_e4 driven op_e4 0 0 0 0 0 0 hodra_feedback_caps
xe8 drivep driven op_e8 on_e8 on_e8 on_e8 on_e8 drivep op_e8 op_e8 op_e8 driven 0 0 0 0 0 0 hodra_feedback_caps
xe15 drivep driven op_e15 on_e15 drivep drivep drivep drivep driven driven driven driven 0 0 0 0 0 0 hodra_feedback_caps

xs0 drivep driven op_s0 on_s0 on_s0 on_s0 on_s0 on_s0 op_s0 op_s0 op_s0 op_s0 0 0 0 0 0 0 hodra_feedback_caps_schematic
xs1 drivep driven op_s1 on_s1 drivep on_s1 on_s1 on_s1 driven op_s1 op_s1 op_s1 0 0 0 0 0 0 hodra_feedback_caps_schematic
xs2 drivep driven op_s2 on_s2 on_s2 drivep on_s2 on_s2 op_s2 driven op_s2 op_s2 0 0 0 0 0 0 hodra_feedback_caps_schematic
xs4 drivep driven op_s4 on_s4 on_s4 on_s4 drivep on_s4 op_s4 op_s4 driven op_s4 0 0 0 0 0 0 hodra_feedback_caps_schematic
xs8 drivep driven op_s8 on_s8 on_s8 on_s8 on_s8 drivep op_s8 op_s8 op_s8 driven 0 0 0 0 0 0 hodra_feedback_caps_schematic
xs15 drivep driven op_s15 on_s15 drivep drivep drivep drivep driven driven driven driven 0 0 0 0 0 0 hodra_feedback_caps_schematic

* read each output of each copy
vop_extracted_0 op_e0 0 dc 0 ac 0
von_extracted_0 on_e0 0 dc 0 ac 0
vop_extracted_1 op_e1 0 dc 0 ac 0
von_extracted_1 on_e1 0 dc 0 ac 0
vop_extracted_2 op_e2 0 dc 0 ac 0
von_extracted_2 on_e2 0 dc 0 ac 0
vop_extracted_4 op_e4 0 dc 0 ac 0
von_extracted_4 on_e4 0 dc 0 ac 0
vop_extracted_8 op_e8 0 dc 0 ac 0
von_extracted_8 on_e8 0 dc 0 ac 0
vop_extracted_15 op_e15 0 dc 0 ac 0
von_extracted_15 on_e15 0 dc 0 ac 0
vop_schematic_0 op_s0 0 dc 0 ac 0
von_schematic_0 on_s0 0 dc 0 ac 0
vop_schematic_1 op_s1 0 dc 0 ac 0
von_schematic_1 on_s1 0 dc 0 ac 0
vop_schematic_2 op_s2 0 dc 0 ac 0
von_schematic_2 on_s2 0 dc 0 ac 0
vop_schematic_4 op_s4 0 dc 0 ac 0
von_schematic_4 on_s4 0 dc 0 ac 0
vop_schematic_8 op_s8 0 dc 0 ac 0
von_schematic_8 on_s8 0 dc 0 ac 0
vop_schematic_15 op_s15 0 dc 0 ac 0
von_schematic_15 on_s15 0 dc 0 ac 0

* every port of one extracted copy held at 0 V through its own source
xdut vgp vgn outp outn tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 ctl crp1 crp2 crn1 crn2 vss hodra_feedback_caps
vhold_vgp vgp 0 dc 0 ac 0
vhold_vgn vgn 0 dc 0 ac 0
vhold_outp outp 0 dc 0 ac 0
vhold_outn outn 0 dc 0 ac 0
vhold_tp0 tp0 0 dc 0 ac 0
vhold_tp1 tp1 0 dc 0 ac 0
vhold_tp2 tp2 0 dc 0 ac 0
vhold_tp3 tp3 0 dc 0 ac 0
vhold_tn0 tn0 0 dc 0 ac 0
vhold_tn1 tn1 0 dc 0 ac 0
vhold_tn2 tn2 0 dc 0 ac 0
vhold_tn3 tn3 0 dc 0 ac 0
vhold_ctl ctl 0 dc 0 ac 0
vhold_crp1 crp1 0 dc 0 ac 0
vhold_crp2 crp2 0 dc 0 ac 0
vhold_crn1 crn1 0 dc 0 ac 0
vhold_crn2 crn2 0 dc 0 ac 0
vhold_vss vss 0 dc 0 ac 0

.control
set num_threads=1

* list each side's drive and read sources
set sides = ( p n )
set side_drives = ( vdrivep vdriven )
set side_reads = ( von vop )

* list the held copy's pairs, the driven net first
set drives = ( outp outn crp1 crn1 vgp vgn outp outn )
set reads = ( ctl ctl crp2 crn2 vss vss vss vss )
set names = ( cs_p cs_n cr_p cr_n vgp_vss vgn_vss outp_vss outn_vss )
let count = 8
let k = 1

* drive one virtual ground at 1 kHz and read the other output of every copy
* The read source carries j 2 pi f C of the driven group against the output group alone,
* because every other net of the copy is held. Print keeps ten digits where echo keeps six.
let side = 1
while side <= 2
  set name = $sides[$&side]
  set drive = $side_drives[$&side]
  set read = $side_reads[$&side]
  alter $drive acmag = 1
  ac lin 1 1k 1k
  foreach netlist extracted schematic
    foreach code 0 1 2 4 8 15
      let current = i({$read}_{$netlist}_{$code})
      let value_pf = imag(current) / (2 * pi * 1e3) * 1e12
      let loss = abs(real(current)) / (abs(imag(current)) + 1e-30)
      if value_pf <= 0
        echo "error: side $name, code $code, $netlist gives $&value_pf pF, not a positive capacitance"
      end
      if loss > 0.01
        echo "error: side $name, code $code, $netlist is not capacitive, real/imaginary $&loss"
      end
      let c{$name}_code{$code}_{$netlist}_pf = value_pf
      print c{$name}_code{$code}_{$netlist}_pf
    end
  end
  alter $drive acmag = 0
  let side = side + 1
end

* measure each pair of the held copy at 1 kHz
while k <= count
  set drive = $drives[$&k]
  set read = $reads[$&k]
  set name = $names[$&k]
  alter vhold_$drive acmag = 1
  ac lin 1 1k 1k
  let current = i(vhold_$read)
  let value_pf = imag(current) / (2 * pi * 1e3) * 1e12
  let loss = abs(real(current)) / (abs(imag(current)) + 1e-30)
  if value_pf <= 0
    echo "error: $drive to $read gives $&value_pf pF, not a positive capacitance"
  end
  if loss > 0.01
    echo "error: the current from $drive into $read is not capacitive, real/imaginary $&loss"
  end
  let {$name}_pf = value_pf
  print {$name}_pf
  alter vhold_$drive acmag = 0
  let k = k + 1
end
.endc
.end
