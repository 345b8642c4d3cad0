# Hodra reset switch layout

set top hodra_reset

# list the columns
# Each column holds a PMOS above an NMOS and names the nets on the left contact, the right
# contact and the gate of each. The vgp gate on the left mirrors the vgn gate on the right.
set columns {
    -1 {pfet_01v8_lvt 4 0.35 vgp outn resetb} {nfet_01v8_lvt 4 0.15 vgp outn reset}
     0 {pfet_01v8 0.84 0.15 vdd resetb reset} {nfet_01v8 0.42 0.15 vss resetb reset}
     1 {pfet_01v8_lvt 4 0.35 outp vgn resetb} {nfet_01v8_lvt 4 0.15 outp vgn reset}
}
set above {presetb preset}
set middle {vdd vgp outn resetb outp vgn vss}
set below {nreset}
set risers {-1 nreset preset 1 nreset preset -1 resetb presetb 1 resetb presetb}
set ports {vgp vgp vgn vgn outp outp outn outn reset nreset vdd vdd vss vss}

# draw, wire and label the columns
source layout/common/switch_columns.tcl
