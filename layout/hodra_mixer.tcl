# Hodra mixer layout

set top hodra_mixer

# list the columns
# Each column holds a PMOS above an NMOS and names the nets on the left contact, the right
# contact and the gate of each. The inp gates on the left mirror the inn gates on the right,
# with the straight gates outermost and the two inverters in the middle.
set columns {
    -2.5 {pfet_01v8_lvt 2 0.35 inp xp straight_b} {nfet_01v8_lvt 1 0.15 inp xp straight}
    -1.5 {pfet_01v8_lvt 2 0.35 inp xn cross_b} {nfet_01v8_lvt 1 0.15 inp xn cross}
    -0.5 {pfet_01v8 0.84 0.15 vdd straight_b straight} {nfet_01v8 0.42 0.15 vss straight_b straight}
     0.5 {pfet_01v8 0.84 0.15 cross_b vdd cross} {nfet_01v8 0.42 0.15 cross_b vss cross}
     1.5 {pfet_01v8_lvt 2 0.35 xp inn cross_b} {nfet_01v8_lvt 1 0.15 xp inn cross}
     2.5 {pfet_01v8_lvt 2 0.35 xn inn straight_b} {nfet_01v8_lvt 1 0.15 xn inn straight}
}
set above {pstraight_b pcross_b pstraight pcross}
set middle {vdd inp inn xp xn straight_b cross_b vss}
set below {nstraight ncross}
set risers {-1 nstraight pstraight -1 straight_b pstraight_b 1 ncross pcross 1 cross_b pcross_b}
set ports {inp inp inn inn xp xp xn xn straight nstraight cross ncross vdd vdd vss vss}

# draw, wire and label the columns
source layout/common/switch_columns.tcl
