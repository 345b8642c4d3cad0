Hodra bias mirror currents

vsupply vdd 0 {vdd}
iref vdd ibias 1u
xdut ibias vbt vbp vbpc vbnc vbd vbcm vdd 0 hodra_bias

* load vbt with one tail unit
* The tail node sits at the 0.8 V common mode plus the pair's Vsg, 1.19 V at tt in the OTA's
* gain fixture (schematic).
xtail tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=20 ps=20
vtail tail 0 1.2

* load vbp and vbpc with one source unit under a quarter of a pmos cascode
* Its drain sits at the 0.8 V output common mode, as does the sink's below.
xsource source vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcascodep sourceout vbpc source vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=4.4 as=4.4 pd=31 ps=31
vsource sourceout 0 0.8

* load vbcm and vbnc with one sink stack under a quarter of an nmos cascode
xsinkt fold vbcm sinkb 0 sky130_fd_pr__nfet_01v8 w=21.5 l=4 ad=3.1 as=3.1 pd=22 ps=22
xsinkm sinkb vbcm sinka 0 sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xsinks sinka vbcm 0 0 sky130_fd_pr__nfet_01v8 w=21.5 l=18 ad=3.1 as=3.1 pd=22 ps=22
xcascoden sinkout vbnc fold 0 sky130_fd_pr__nfet_01v8 w=15 l=2 ad=2.2 as=2.2 pd=16 ps=16
vsink sinkout 0 0.8

* load vbd with one DAC unit, its drain just above a folding node
* The folding nodes sit at 0.24 V at tt in the OTA's gain fixture (schematic) and at 0.33 V with
* the OTA extracted.
xunit cell vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
vunit cell 0 0.3

.control
set num_threads=1
op

* read each load current, positive into its held drain or out of it for the sink
let tail_ua = i(vtail) * 1e6
let source_ua = i(vsource) * 1e6
let sink_ua = -i(vsink) * 1e6
let unit_na = i(vunit) * 1e9
echo "tail $&tail_ua uA, source $&source_ua uA, sink $&sink_ua uA, dac unit $&unit_na nA"
if tail_ua <= 0 | source_ua <= 0 | sink_ua <= 0 | unit_na <= 0
  echo "error: a load current is not positive, a mirror is off or reversed"
  quit 1
end

* compare with the ideal ratios to the 1 uA reference
* A tail unit and a source unit each carry 1 uA. A sink stack carries a quarter of the tail's
* half, of a branch and of the DAC's common-mode third, 31/12 uA. A DAC unit carries 1/31 of
* two thirds of 1 uA.
let tail_error_pct = (tail_ua / 1 - 1) * 100
let source_error_pct = (source_ua / 1 - 1) * 100
let sink_error_pct = (sink_ua / (31 / 12) - 1) * 100
let unit_error_pct = (unit_na / (2000 / 93) - 1) * 100
echo "tail_error_pct = $&tail_error_pct"
echo "source_error_pct = $&source_error_pct"
echo "sink_error_pct = $&sink_error_pct"
echo "unit_error_pct = $&unit_error_pct"

* report the worst
let errors = vector(4)
let errors[0] = abs(tail_error_pct)
let errors[1] = abs(source_error_pct)
let errors[2] = abs(sink_error_pct)
let errors[3] = abs(unit_error_pct)
let mirror_error_pct = vecmax(errors)
echo "mirror_error_pct = $&mirror_error_pct"
.endc
.end
