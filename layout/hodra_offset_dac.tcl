# Hodra offset trim DAC layout

# Every coordinate is in um, with x = 0 on the array's axis.
set top hodra_offset_dac

source layout/common/microns.tcl

# place one device from the PDK generator with its origin at x y
# The generator moves the diffusion off the origin when one gate contact is left out, so the
# stripes and the gate contact are measured and returned in place.
proc device {kind w l nf gate x y} {
    global top
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    load $cell
    set contacts [extent [expr {[string match pfet* $kind] ? "pdiffc" : "ndiffc"}]]
    set poly [extent polycont]
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($x / 0.005)}] [expr {round($y / 0.005)}]
    set left [expr {[lindex $contacts 0] + 0.085}]
    set pitch [expr {([lindex $contacts 2] - 0.085 - $left) / $nf}]
    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {$x + $left + $j * $pitch}]
    }
    return [dict create stripes $stripes pitch $pitch \
        low [expr {$y + [lindex $contacts 1]}] high [expr {$y + [lindex $contacts 3]}] \
        gate [expr {$y + ([lindex $poly 1] + [lindex $poly 3]) / 2}]]
}

# drop a via2 onto a met2 track, which is 0.36 um wide on a 0.6 um pitch
proc via2 {track x} {
    global tracky trackx
    set ty $tracky($track)
    rect via2 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    lappend trackx($track) $x
}

# tie a dummy gate to the stripe beside it
proc tie {x gate direction} {
    rect metal1 [expr {$x - 0.13 * $direction}] [expr {$gate - 0.6}] \
        [expr {$x + 0.7 * $direction}] [expr {$gate + 0.115}]
}

# draw a tap bar, ntap or ptap, 0.42 um across with contacts to met1
# The contacts stop 0.5 um short of each end, so that bars can cross or butt without breaking the
# contact spacing.
proc tap_bar {type x1 y1 x2 y2} {
    rect [expr {$type eq "n" ? "nsd" : "psd"}] $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2}]
        set inner [list [expr {$x1 + 0.5}] [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]]
        rect locali $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect metal1 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    } else {
        set xc [expr {($x1 + $x2) / 2}]
        set inner [list [expr {$xc - 0.085}] [expr {$y1 + 0.5}] [expr {$xc + 0.085}] [expr {$y2 - 0.5}]]
        rect locali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect metal1 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
    }
    rect [expr {$type eq "n" ? "nsc" : "psc"}] {*}$inner
    rect mcon {*}$inner
}

drc off
load $top
snap internal

# lay out the unit array
# Eight rows, listed from the bottom, of two-unit islands that share their middle vdd stripe and
# have their drains on the outer stripes. The pattern is symmetric about the array's centre, so
# every bit's units share one centroid. Bit 0 sits next to the centre opposite an inner dummy (d),
# and every row ends in a dummy unit, with a row of dummies above and below.
set units {
    {4 4 4 4}
    {3 4 4 3}
    {4 3 3 4}
    {2 1 d 2}
    {2 0 1 2}
    {4 3 3 4}
    {3 4 4 3}
    {4 4 4 4}
}
set rows [concat {{d d d d}} $units {{d d d d}}]
set row_pitch 4.6
set centre_gap 0.8

# space the islands and end dummies 2 um apart, room for two straps, and the ring 1.1 um out
set island 21.435
set end 54.16
set edge 65.6

# draw every row, the dummies tied to vdd at gate and drain
for {set r 0} {$r < [llength $rows]} {incr r} {
    set y [expr {$r * $row_pitch + ($r >= [llength $rows] / 2 ? $centre_gap : 0)}]
    set slots [lindex $rows $r]
    set nets vdd
    foreach slot $slots {
        if {$slot ne "d" && "cell$slot" ni $nets} {
            lappend nets cell$slot
        }
    }
    set index 0
    foreach net $nets {
        set tracky($r.$net) [expr {$y - 1.28 - 0.6 * $index}]
        incr index
    }

    # place the end dummies
    foreach x [list -$end $end] {
        set unit [device pfet_01v8_lvt 1 20 1 top $x $y]
        set stripes [dict get $unit stripes]
        tie [lindex $stripes 0] [dict get $unit gate] 1
        foreach stripe $stripes {
            strap $r.vdd $stripe [dict get $unit high]
        }
    }

    # place the islands and join each unit's gate to the vbd track
    foreach x [list -$island $island] pair [list [lrange $slots 0 1] [lrange $slots 2 3]] {
        set unit [device pfet_01v8_lvt 1 20 2 top $x $y]
        lassign [dict get $unit stripes] left middle right
        set pitch [dict get $unit pitch]
        strap $r.vdd $middle [dict get $unit high]
        foreach slot $pair stripe [list $left $right] direction {1 -1} {
            if {$slot eq "d"} {
                tie $stripe [dict get $unit gate] $direction
                strap $r.vdd $stripe [dict get $unit high]
            } else {
                strap $r.cell$slot $stripe [dict get $unit high]
                set finger [expr {$stripe + $direction * $pitch / 2}]
                set tracky($r.vbd) [dict get $unit gate]
                rect metal1 [expr {$finger - 0.3}] [expr {$tracky($r.vbd) - 0.18}] \
                    [expr {$finger + 0.3}] [expr {$tracky($r.vbd) + 0.18}]
                via1 $finger $tracky($r.vbd)
                lappend trackx($r.vbd) $finger
            }
        }
    }
    foreach x [list -$edge $edge] {
        via1 $x $tracky($r.vdd)
        lappend trackx($r.vdd) $x
    }
}

# tap the array's well with a ring of ntap bars and one bar across the centre
# The centre bar keeps every unit within the 15 um latch-up distance of a tap.
set ring_top [expr {([llength $rows] - 1) * $row_pitch + $centre_gap + 1.6}]
set ring_bottom -2.2
set half [expr {[llength $rows] / 2}]
set above [lindex [lsort -real [lmap name [array names tracky $half.*] {set tracky($name)}]] 0]
set ring_middle [expr {($tracky([expr {$half - 1}].vbd) + $above) / 2}]
foreach x [list -$edge $edge] {
    tap_bar n [expr {$x - 0.21}] [expr {$ring_bottom - 0.21}] [expr {$x + 0.21}] [expr {$ring_top + 0.21}]
}
foreach y [list $ring_bottom $ring_top] {
    tap_bar n [expr {-$edge - 0.21}] [expr {$y - 0.21}] [expr {$edge + 0.21}] [expr {$y + 0.21}]
}
tap_bar n -$edge [expr {$ring_middle - 0.21}] $edge [expr {$ring_middle + 0.21}]
rect nwell [expr {-$edge - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$edge + 0.6}] [expr {$ring_top + 0.6}]

# stack the tracks of the steering pairs and the code inverters
set y [expr {$ring_bottom - 1.0}]
foreach net {cell4 cell3 cell2 cell1 cell0 fold} {
    set tracky($net) $y
    set y [expr {$y - 0.6}]
}
set y_steer [expr {$y - 0.4}]
set y [expr {$y_steer - 1.15}]
foreach net {offsetb0 offsetb1 offsetb2 offsetb3 offsetb4 offset0 offset1 offset2 offset3 offset4} {
    set tracky(gate.$net) $y
    set y [expr {$y - 0.6}]
}
set y_code [expr {$y - 0.7}]
set y [expr {$y_code - 1.3}]
foreach net {vdd offsetb0 offsetb1 offsetb2 offsetb3 offsetb4 vss} {
    set tracky(code.$net) $y
    set y [expr {$y - 0.6}]
}

# place the steering pairs, mirrored about the axis
# Each bit's pair sits at the same distance either side, its drain on the outer stripe, so the
# foldp and foldn wiring is one drawing mirrored.
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {2.0 + 1.6 * $bit}]
    foreach side {-1 1} gate [list offsetb$bit offset$bit] {
        set switch [device pfet_01v8 0.42 0.5 1 bottom [expr {$side * $x}] $y_steer]
        set stripes [dict get $switch stripes]
        if {$side > 0} {
            set stripes [lreverse $stripes]
        }
        strap fold [lindex $stripes 0] [dict get $switch low]
        strap cell$bit [lindex $stripes 1] [dict get $switch low]
        strap gate.$gate [expr {$side * $x}] [dict get $switch gate]
    }
}

# place the code inverters, pmos left and nmos right, outputs joined on their own tracks
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {2.0 + 1.6 * $bit}]
    set pmos [device pfet_01v8 0.84 0.15 1 top -$x $y_code]
    lassign [dict get $pmos stripes] source drain
    strap code.vdd $source [dict get $pmos high]
    strap code.offsetb$bit $drain [dict get $pmos high]
    strap gate.offset$bit -$x [dict get $pmos gate]
    set nmos [device nfet_01v8 0.42 0.15 1 top $x $y_code]
    lassign [dict get $nmos stripes] drain source
    strap code.offsetb$bit $drain [dict get $nmos high]
    strap code.vss $source [dict get $nmos high]
    strap gate.offset$bit $x [dict get $nmos gate]

    # raise the output to the steering gate
    set riser [expr {-$x + 0.8}]
    strap gate.offsetb$bit $riser $tracky(code.offsetb$bit)
    strap code.offsetb$bit $riser $tracky(gate.offsetb$bit)
}

# tap the well of the steering pairs and inverters, and the inverters' substrate
# The ntap bar joins the array's ring, so it carries vdd down to the inverters.
set x_tap -10.8
tap_bar n [expr {$x_tap - 0.21}] [expr {$tracky(code.vdd) - 0.21}] [expr {$x_tap + 0.21}] $ring_bottom
strap code.vdd $x_tap $tracky(code.vdd)
rect nwell -11.4 [expr {$y_steer - 1.0}] 11.4 $ring_bottom
rect nwell -11.4 [expr {$tracky(code.vdd) - 0.6}] 0 $ring_bottom
tap_bar p 1.0 [expr {$tracky(code.vss) - 0.21}] 10.8 [expr {$tracky(code.vss) + 0.21}]
strap code.vss 10.6 $tracky(code.vss)

# run the cell and bias trunks on met3
# The trunks stay 1 um from the drain straps beside the axis, so no via2 lands on a via1.
set trunk_x {cell0 0 cell1 -2.2 cell2 2.2 cell3 -3.2 cell4 3.2 vbd 4.2}
set top_row [expr {[llength $rows] - 1}]
foreach {net x} $trunk_x {
    set ys {}
    foreach name [array names tracky *.$net] {
        if {![string match gate.* $name] && ![string match code.* $name]} {
            via2 $name $x
            lappend ys $tracky($name)
        }
    }
    if {$net ne "vbd"} {
        via2 $net $x
        lappend ys $tracky($net)
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.41}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.41}]
    set trunk_y($net) [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
}

# draw the met2 tracks
foreach track [array names tracky] {
    set used [lsort -real $trackx($track)]
    set y $tracky($track)
    if {$track eq "fold"} {
        rect metal2 [expr {[lindex $used 0] - 0.3}] [expr {$y - 0.18}] [expr {[lindex $used 4] + 0.3}] [expr {$y + 0.18}]
        rect metal2 [expr {[lindex $used 5] - 0.3}] [expr {$y - 0.18}] [expr {[lindex $used end] + 0.3}] [expr {$y + 0.18}]
        continue
    }
    rect metal2 [expr {[lindex $used 0] - 0.3}] [expr {$y - 0.18}] [expr {[lindex $used end] + 0.3}] [expr {$y + 0.18}]
}

# label the ports in the schematic's order
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
set fold [lsort -real $trackx(fold)]
port_label foldp metal2 [lindex $fold 0] $tracky(fold) 1
port_label foldn metal2 [lindex $fold end] $tracky(fold) 2
for {set bit 0} {$bit < 5} {incr bit} {
    port_label offset$bit metal2 [lindex [lsort -real $trackx(gate.offset$bit)] end] $tracky(gate.offset$bit) [expr {$bit + 3}]
}
port_label vbd metal3 [dict get $trunk_x vbd] $trunk_y(vbd) 8
port_label vdd metal1 -$edge [expr {$ring_top / 2}] 9
port_label vss metal2 10.6 $tracky(code.vss) 10

# write the cell
file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
