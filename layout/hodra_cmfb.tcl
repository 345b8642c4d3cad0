# Hodra CMFB switch layout

set top hodra_cmfb

# list the columns
# Each column holds a PMOS above an NMOS and names the nets on the left contact, the right
# contact and the gate of each. The outp half on the left mirrors the outn half on the right,
# and the inverters and the ctl precharge gate sit between them.
set columns {
    -6.5 {pfet_01v8_lvt 1 0.35 vcm outp prechargeb} {nfet_01v8_lvt 1 0.15 vcm outp precharge}
    -5.5 {pfet_01v8_lvt 0.42 0.35 outp crp1 phi_bb} {nfet_01v8_lvt 0.42 0.15 outp crp1 phi_b}
    -4.5 {pfet_01v8_lvt 0.42 0.35 ctl crp2 phi_bb} {nfet_01v8_lvt 0.42 0.15 ctl crp2 phi_b}
    -3.5 {pfet_01v8_lvt 0.42 0.35 crp1 vcm phi_ab} {nfet_01v8_lvt 0.42 0.15 crp1 vcm phi_a}
    -2.5 {pfet_01v8_lvt 0.42 0.35 crp2 vbcm phi_ab} {nfet_01v8_lvt 0.42 0.15 crp2 vbcm phi_a}
    -1.5 {pfet_01v8 0.84 0.15 vdd phi_ab phi_a} {nfet_01v8 0.42 0.15 vss phi_ab phi_a}
    -0.5 {pfet_01v8 0.84 0.15 vdd prechargeb precharge} {nfet_01v8 0.42 0.15 vss prechargeb precharge}
     0.5 {pfet_01v8_lvt 1 0.35 ctl vbcm prechargeb} {nfet_01v8_lvt 1 0.15 ctl vbcm precharge}
     1.5 {pfet_01v8 0.84 0.15 phi_bb vdd phi_b} {nfet_01v8 0.42 0.15 phi_bb vss phi_b}
     2.5 {pfet_01v8_lvt 0.42 0.35 vbcm crn2 phi_ab} {nfet_01v8_lvt 0.42 0.15 vbcm crn2 phi_a}
     3.5 {pfet_01v8_lvt 0.42 0.35 vcm crn1 phi_ab} {nfet_01v8_lvt 0.42 0.15 vcm crn1 phi_a}
     4.5 {pfet_01v8_lvt 0.42 0.35 crn2 ctl phi_bb} {nfet_01v8_lvt 0.42 0.15 crn2 ctl phi_b}
     5.5 {pfet_01v8_lvt 0.42 0.35 crn1 outn phi_bb} {nfet_01v8_lvt 0.42 0.15 crn1 outn phi_b}
     6.5 {pfet_01v8_lvt 1 0.35 outn vcm prechargeb} {nfet_01v8_lvt 1 0.15 outn vcm precharge}
}
set above {pphi_ab pphi_bb pprechargeb pphi_a pprecharge pphi_b}
set middle {vdd phi_ab prechargeb phi_bb vcm outp crp1 crp2 ctl vbcm crn2 crn1 outn vss}
set below {nphi_a nprecharge nphi_b}
set risers {-1 nphi_a pphi_a -1 phi_ab pphi_ab -1 phi_bb pphi_bb -1 prechargeb pprechargeb
    -1 nprecharge pprecharge 1 nphi_b pphi_b 1 phi_ab pphi_ab 1 phi_bb pphi_bb 1 prechargeb pprechargeb}
set ports {outp outp outn outn ctl ctl vcm vcm vbcm vbcm phi_a nphi_a phi_b nphi_b
    precharge nprecharge crp1 crp1 crp2 crp2 crn1 crn1 crn2 crn2 vdd vdd vss vss}

# draw, wire and label the columns
source layout/common/switch_columns.tcl
