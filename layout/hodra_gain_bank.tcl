# Hodra gain trim switch layout

set top hodra_gain_bank

# list the columns
# Each column holds a PMOS above an NMOS and names the nets on the left contact, the right
# contact and the gate of each. The vgp and tp half on the left mirrors the vgn and tn half on
# the right, with the four code inverters on the axis, the join gates beside them and the
# parking shorts, which have no PMOS, outermost.
set columns {
    -9.5 {} {nfet_01v8_lvt 0.42 0.15 tp3 outn gainb3}
    -8.5 {} {nfet_01v8_lvt 0.42 0.15 tp2 outn gainb2}
    -7.5 {} {nfet_01v8_lvt 0.42 0.15 tp1 outn gainb1}
    -6.5 {} {nfet_01v8_lvt 0.42 0.15 tp0 outn gainb0}
    -5.5 {pfet_01v8_lvt 4 0.35 tp3 vgp gainb3} {nfet_01v8_lvt 4 0.15 tp3 vgp gain3}
    -4.5 {pfet_01v8_lvt 2 0.35 tp2 vgp gainb2} {nfet_01v8_lvt 2 0.15 tp2 vgp gain2}
    -3.5 {pfet_01v8_lvt 1 0.35 tp1 vgp gainb1} {nfet_01v8_lvt 1 0.15 tp1 vgp gain1}
    -2.5 {pfet_01v8_lvt 0.5 0.35 tp0 vgp gainb0} {nfet_01v8_lvt 0.5 0.15 tp0 vgp gain0}
    -1.5 {pfet_01v8 0.84 0.15 vdd gainb0 gain0} {nfet_01v8 0.42 0.15 vss gainb0 gain0}
    -0.5 {pfet_01v8 0.84 0.15 vdd gainb1 gain1} {nfet_01v8 0.42 0.15 vss gainb1 gain1}
     0.5 {pfet_01v8 0.84 0.15 gainb2 vdd gain2} {nfet_01v8 0.42 0.15 gainb2 vss gain2}
     1.5 {pfet_01v8 0.84 0.15 gainb3 vdd gain3} {nfet_01v8 0.42 0.15 gainb3 vss gain3}
     2.5 {pfet_01v8_lvt 0.5 0.35 vgn tn0 gainb0} {nfet_01v8_lvt 0.5 0.15 vgn tn0 gain0}
     3.5 {pfet_01v8_lvt 1 0.35 vgn tn1 gainb1} {nfet_01v8_lvt 1 0.15 vgn tn1 gain1}
     4.5 {pfet_01v8_lvt 2 0.35 vgn tn2 gainb2} {nfet_01v8_lvt 2 0.15 vgn tn2 gain2}
     5.5 {pfet_01v8_lvt 4 0.35 vgn tn3 gainb3} {nfet_01v8_lvt 4 0.15 vgn tn3 gain3}
     6.5 {} {nfet_01v8_lvt 0.42 0.15 outp tn0 gainb0}
     7.5 {} {nfet_01v8_lvt 0.42 0.15 outp tn1 gainb1}
     8.5 {} {nfet_01v8_lvt 0.42 0.15 outp tn2 gainb2}
     9.5 {} {nfet_01v8_lvt 0.42 0.15 outp tn3 gainb3}
}
set above {pgain0 pgain1 pgain2 pgain3 pgainb0 pgainb1 pgainb2 pgainb3}
set middle {vdd gainb0 gainb1 gainb2 gainb3 vgp vgn tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 outn outp vss}
set below {ngain0 ngain1 ngain2 ngain3 ngainb0 ngainb1 ngainb2 ngainb3}
set risers {-1 ngain0 pgain0 -1 ngain1 pgain1 -1 gainb0 pgainb0 -1 gainb0 ngainb0
    -1 gainb1 pgainb1 -1 gainb1 ngainb1 1 ngain3 pgain3 1 ngain2 pgain2 1 gainb3 pgainb3
    1 gainb3 ngainb3 1 gainb2 pgainb2 1 gainb2 ngainb2}
set ports {vgp vgp vgn vgn outp outp outn outn gain0 ngain0 gain1 ngain1 gain2 ngain2 gain3 ngain3
    tp0 tp0 tp1 tp1 tp2 tp2 tp3 tp3 tn0 tn0 tn1 tn1 tn2 tn2 tn3 tn3 vdd vdd vss vss}

# draw, wire and label the columns
source layout/common/switch_columns.tcl
