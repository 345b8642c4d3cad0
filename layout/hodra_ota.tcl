# Hodra OTA layout

# Every coordinate is in um, with x = 0 on the differential axis.
set top hodra_ota

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# draw a horizontal met2 bus or a vertical met3 trunk
proc bus {y x1 x2 {width 1.0}} {
    rect metal2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

# place one multi-finger device from the PDK generator, centred at x y
# The generator always draws about the origin, so each device is its own cell. Both gate
# contacts are drawn so that the device stays centred, and only the top ones are wired.
proc device {kind x y w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 1]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($x / 0.005)}] [expr {round($y / 0.005)}]
}

# locate stripes and fingers, at a pitch of l + 0.29 um
proc stripe {x nf l j} {
    return [expr {$x + ($j - $nf / 2.0) * ($l + 0.29)}]
}

proc finger {x nf l k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# find the height of the top gate contacts
proc gate_y {kind y w} {
    return [expr {$y + $w / 2.0 + ([string match pfet* $kind] ? 0.32 : 0.275)}]
}

# join the top gate contacts of fingers first to last with a met1 bar
proc gate_bar {kind x y w l nf {extra 0.4} {first 0} {last -1}} {
    if {$last < 0} {
        set last [expr {$nf - 1}]
    }
    set gy [gate_y $kind $y $w]
    set x1 [expr {[finger $x $nf $l $first] - $l / 2.0 + 0.02}]
    set x2 [expr {[finger $x $nf $l $last] + $l / 2.0 - 0.02}]
    rect metal1 $x1 [expr {$gy - 0.1}] $x2 [expr {$gy + $extra}]
    return $gy
}

# tie the end fingers' gates to their outer stripes, which carry the rail
proc tie_dummies {kind x y w l nf} {
    set gy [gate_y $kind $y $w]
    set top_edge [expr {$y + $w / 2.0}]
    set pitch [expr {$l + 0.29}]
    set left [stripe $x $nf $l 0]
    set right [stripe $x $nf $l $nf]
    rect metal1 [expr {$left - 0.115}] [expr {$top_edge - 0.5}] [expr {$left + $pitch - 0.64}] [expr {$gy + 0.115}]
    rect metal1 [expr {$right - $pitch + 0.64}] [expr {$top_edge - 0.5}] [expr {$right + 0.115}] [expr {$gy + 0.115}]
}

# draw a tap ring with the PDK's guard ring procedure, contacts centred on the box
proc tap_ring {well x1 y1 x2 y2} {
    if {$well eq "nwell"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    set parameters [dict merge $sky130::ruleset $types \
        {full_metal 1 viagl 100 viagr 100}]
    tech unlock *
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    tech revert
}

proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

drc off
load $top
snap internal

# assign the met3 trunks
set x_tail 15
set x_gate 17
set x_fold 19
set x_out 21
set x_src 23

# draw the input pair rows
# Four rows of ten fingers, 31.25/2 each. Every unit is two fingers around one drain, so a row
# reads A B B A or B A A B, and the rows run ABBA from the bottom. The outer finger of each row
# is a dummy shorted to tail.
set pair_w 31.25
set pair_l 2
set pair_nf 10
set pair_pitch 34.75
set rows {{A B B A} {B A A B} {B A A B} {A B B A}}
set side_net {A foldp B foldn}
set side_gate {A 1.2 B 2.2}
for {set r 0} {$r < 4} {incr r} {
    set yc [expr {$r * $pair_pitch}]
    set top_edge [expr {$yc + $pair_w / 2}]
    device pfet_01v8_lvt 0 $yc $pair_w $pair_l $pair_nf

    # run the buses over the row
    set y_tail [expr {$yc + 9}]
    set y_foldp [expr {$yc + 3}]
    set y_foldn [expr {$yc - 3}]
    bus $y_tail [expr {-$x_tail - 0.5}] [expr {$x_tail + 0.5}]
    bus $y_foldp [expr {-$x_fold - 0.5}] 7.2
    bus $y_foldn -7.2 [expr {$x_fold + 0.5}]
    via2 -$x_tail $y_tail
    via2 $x_tail $y_tail
    via2 -$x_fold $y_foldp
    via2 $x_fold $y_foldn
    via1 -13 $y_tail
    via1 13 $y_tail

    # run the gate lines above the row
    set y_vgp [expr {$top_edge + 1.2}]
    set y_vgn [expr {$top_edge + 2.2}]
    bus $y_vgp [expr {-$x_gate - 0.5}] 10.5 0.4
    bus $y_vgn -10.5 [expr {$x_gate + 0.5}] 0.4
    via2 -$x_gate $y_vgp
    via2 $x_gate $y_vgn

    # tie sources and dummies to tail
    foreach j {0 1 3 5 7 9 10} {
        via1 [stripe 0 $pair_nf $pair_l $j] $y_tail
    }
    set gy [gate_y pfet $yc $pair_w]
    rect metal1 -11.565 [expr {$top_edge - 0.5}] -9.8 [expr {$gy + 0.115}]
    rect metal1 9.8 [expr {$top_edge - 0.5}] 11.565 [expr {$gy + 0.115}]

    # connect drains and gates unit by unit
    set pattern [lindex $rows $r]
    for {set u 0} {$u < 4} {incr u} {
        set side [lindex $pattern $u]
        set xd [stripe 0 $pair_nf $pair_l [expr {2 * $u + 2}]]
        via1 $xd [expr {[dict get $side_net $side] eq "foldp" ? $y_foldp : $y_foldn}]
        set y_line [expr {$top_edge + [dict get $side_gate $side]}]
        foreach k [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            set xg [finger 0 $pair_nf $pair_l $k]
            rect metal1 [expr {$xg - 0.3}] [expr {$gy - 0.1}] [expr {$xg + 0.3}] [expr {$y_line + 0.18}]
            via1 $xg $y_line
        }
    }
}

# tie the input pair's well to tail
# The pair's own n-well sits 2.6 um from the vdd well, beyond the 1.27 um well spacing.
set pair_bottom [expr {-$pair_w / 2 - 1.5}]
set pair_top [expr {3 * $pair_pitch + $pair_w / 2 + 3.5}]
tap_ring nwell -13 $pair_bottom 13 $pair_top
rect nwell -13.5 [expr {$pair_bottom - 0.5}] 13.5 [expr {$pair_top + 0.5}]

# place the tail, pmos cascodes and pmos sources
set y_a 145
set y_b 166
set x_cp 20
set cp_w 30
device pfet_01v8 0 $y_a 20 1 12
device pfet_01v8_lvt -$x_cp $y_a $cp_w 4 4
device pfet_01v8_lvt $x_cp $y_a $cp_w 4 4
device pfet_01v8_lvt 0 $y_b 4 4 10

# wire the tail, whose stripes alternate tail and vdd
set y_tailbus [expr {$y_a - 6}]
set y_vddbus [expr {$y_a + 6}]
bus $y_tailbus [expr {-$x_tail - 0.5}] [expr {$x_tail + 0.5}]
bus $y_vddbus -31.3 31.3
via2 -$x_tail $y_tailbus
via2 $x_tail $y_tailbus
for {set j 0} {$j <= 12} {incr j} {
    via1 [stripe 0 12 1 $j] [expr {$j % 2 == 0 ? $y_tailbus : $y_vddbus}]
}
set gy [gate_bar pfet 0 $y_a 20 1 12]

# wire the pmos cascodes, stripes src out src out src
set y_srcbus [expr {$y_a + 2}]
set y_outbus [expr {$y_a - 2}]
foreach {sign} {-1 1} {
    set xc [expr {$x_cp * $sign}]
    bus $y_srcbus [expr {$xc - 9}] [expr {$xc + 9}]
    bus $y_outbus [expr {$xc - 5}] [expr {$xc + 5}]
    foreach j {0 2 4} {
        via1 [stripe $xc 4 4 $j] $y_srcbus
    }
    foreach j {1 3} {
        via1 [stripe $xc 4 4 $j] $y_outbus
    }
    via2 [expr {$x_src * $sign}] $y_srcbus
    bus $y_outbus $xc [expr {($x_out + 0.5) * $sign}]
    via2 [expr {$x_out * $sign}] $y_outbus
    set gy [gate_bar pfet $xc $y_a $cp_w 4 4 1.5]
    via1 $xc [expr {$gy + 1.2}]
}
bus [expr {$gy + 1.2}] -$x_cp $x_cp 0.36

# wire the pmos sources between end dummies, stripes vdd vdd srcn vdd srcp vdd srcp vdd srcn vdd vdd
set y_srcn [expr {$y_b + 1.2}]
set y_srcp [expr {$y_b - 1.2}]
bus $y_srcn [expr {-$x_src - 0.5}] 13.2 0.5
bus $y_b -31.3 31.3 0.5
bus $y_srcp -4.6 [expr {$x_src + 0.5}] 0.5
via2 -$x_src $y_srcn
via2 $x_src $y_srcp
foreach j {0 1 2 3 4 5 6 7 8 9 10} net {vdd vdd srcn vdd srcp vdd srcp vdd srcn vdd vdd} {
    set y [dict get [list srcn $y_srcn vdd $y_b srcp $y_srcp] $net]
    via1 [stripe 0 10 4 $j] $y
}
set y_vbp [gate_bar pfet 0 $y_b 4 4 10 0.4 1 8]
tie_dummies pfet 0 $y_b 4 4 10

# tap the vdd well
# Tap columns between the tail and the cascodes keep every pmos within 15 um of a tap.
tap_ring nwell -31 [expr {$y_a - 18}] 31 [expr {$y_b + 3.5}]
rect nwell -31.5 [expr {$y_a - 18.5}] 31.5 [expr {$y_b + 4}]
foreach x {-9.7 9.7} {
    rect nsd [expr {$x - 0.2}] [expr {$y_a - 18}] [expr {$x + 0.2}] [expr {$y_b - 4}]
    rect nsc [expr {$x - 0.085}] [expr {$y_a - 17.5}] [expr {$x + 0.085}] [expr {$y_b - 4.5}]
    rect locali [expr {$x - 0.085}] [expr {$y_a - 18}] [expr {$x + 0.085}] [expr {$y_b - 4}]
}
foreach x {-31 31} {
    via1 $x $y_vddbus
    via1 $x $y_b
}

# place and wire the nmos cascodes, stripes fold out fold out fold
set y_c -38
set cn_w 15
set cn_l 2
device nfet_01v8 -14 $y_c $cn_w $cn_l 4
device nfet_01v8 14 $y_c $cn_w $cn_l 4
foreach {sign} {-1 1} {
    set xc [expr {14 * $sign}]
    set y_foldbus [expr {$y_c + 2}]
    set y_outbus [expr {$y_c - 2}]
    bus $y_foldbus [expr {$xc - 5}] [expr {$xc + 5}]
    bus $y_outbus [expr {$xc - 3}] [expr {$xc + 3}]
    foreach j {0 2 4} {
        via1 [stripe $xc 4 $cn_l $j] $y_foldbus
    }
    foreach j {1 3} {
        via1 [stripe $xc 4 $cn_l $j] $y_outbus
    }
    via2 [expr {$x_fold * $sign}] $y_foldbus
    bus $y_outbus $xc [expr {($x_out + 0.5) * $sign}]
    via2 [expr {$x_out * $sign}] $y_outbus
    set gy [gate_bar nfet $xc $y_c $cn_w $cn_l 4 1.5]
    via1 $xc [expr {$gy + 1.2}]
}
set y_vbnc [expr {$gy + 1.2}]
bus $y_vbnc -14 14 0.36

# place and wire the folding sinks
# Two rows of 21.5 um fingers with a dummy at each end. A side's unit is two stacks of L = 18,
# 18 and 4 um around its folding stripe, drawn as three cells, and the rows run AB and BA.
# The fold buses of both sides have equal lengths.
set sink_w 21.5
set sink_cells {{3 18 {vss vss a b}} {2 4 {b fold b}} {2 18 {b a vss}} {2 18 {vss a b}} {2 4 {b fold b}} {3 18 {b a vss vss}}}
set sink_gap 1.5
set sink_span [expr {-$sink_gap}]
foreach cell $sink_cells {
    lassign $cell nf l
    set sink_span [expr {$sink_span + $nf * ($l + 0.29) + $sink_gap}]
}
set y_rows {-69 -95}
set row_sides {{foldp foldn} {foldn foldp}}
set fold_dx {foldp -1 foldn 1}
foreach y_r $y_rows sides $row_sides {
    set y_bus [dict create foldp [expr {$y_r + 6}] foldn [expr {$y_r - 6}]]
    set y_jumper [expr {$y_r + 3}]
    bus $y_r -106 106
    set x_left [expr {-$sink_span / 2.0}]
    set previous {}
    foreach cell $sink_cells index {0 1 2 3 4 5} {
        lassign $cell nf l nets
        set xc [expr {$x_left + $nf * ($l + 0.29) / 2.0}]
        device nfet_01v8 $xc $y_r $sink_w $l $nf
        set fold [lindex $sides [expr {$index / 3}]]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [stripe $xc $nf $l $j]
            switch [lindex $nets $j] {
                vss {
                    via1 $x $y_r
                }
                fold {
                    set y [dict get $y_bus $fold]
                    set x_trunk [expr {$x_fold * [dict get $fold_dx $fold]}]
                    bus $y [expr {min($x, $x_trunk) - 0.5}] [expr {max($x, $x_trunk) + 0.5}]
                    via1 $x $y
                    via2 $x_trunk $y
                }
            }
        }

        # join a stack's middle node across the gap to the next cell
        if {$previous ne "" && [lindex $nets 0] eq "b"} {
            rect metal1 [expr {$previous - 0.2}] [expr {$y_jumper - 0.2}] [expr {[stripe $xc $nf $l 0] + 0.2}] [expr {$y_jumper + 0.2}]
        }
        set previous [expr {[lindex $nets end] eq "b" ? [stripe $xc $nf $l $nf] : ""}]
        set x_left [expr {$x_left + $nf * ($l + 0.29) + $sink_gap}]
    }

    # join every real gate, and tie the end dummies to vss
    set x_first [expr {-$sink_span / 2.0 + 1.5 * 18.29}]
    set x_last [expr {$sink_span / 2.0 - 1.5 * 18.29}]
    set gy [gate_y nfet $y_r $sink_w]
    rect metal1 [expr {$x_first - 9 + 0.02}] [expr {$gy - 0.1}] [expr {$x_last + 9 - 0.02}] [expr {$gy + 0.4}]
    set x_end [expr {$sink_span / 2.0}]
    set top_edge [expr {$y_r + $sink_w / 2.0}]
    rect metal1 [expr {-$x_end - 0.115}] [expr {$top_edge - 0.5}] [expr {-$x_end + 18.29 - 0.64}] [expr {$gy + 0.115}]
    rect metal1 [expr {$x_end - 18.29 + 0.64}] [expr {$top_edge - 0.5}] [expr {$x_end + 0.115}] [expr {$gy + 0.115}]
    via1 0 [expr {$gy + 0.15}]
    via2 0 [expr {$gy + 0.15}]
    lappend y_ctl_bars [expr {$gy + 0.15}]
}
set y_ctl [lindex $y_ctl_bars 0]
trunk 0 [expr {[lindex $y_ctl_bars 1] - 0.25}] [expr {$y_ctl + 0.25}]
set y_d [lindex $y_rows 0]

# tap the substrate around the nmos
# Tap rows above and between the sink rows, and tap columns beside the cascodes, keep every
# nmos within 15 um of a tap.
set y_bottom [expr {[lindex $y_rows 1] - 13.5}]
tap_ring psub -106 $y_bottom 106 [expr {$y_c + 18.5}]
foreach y_tap [list [expr {$y_c - 17.5}] [expr {([lindex $y_rows 0] + [lindex $y_rows 1]) / 2.0}]] {
    rect psd -106 [expr {$y_tap - 0.2}] 106 [expr {$y_tap + 0.2}]
    rect psc -105.5 [expr {$y_tap - 0.085}] 105.5 [expr {$y_tap + 0.085}]
    rect locali -106 [expr {$y_tap - 0.085}] 106 [expr {$y_tap + 0.085}]
}
foreach x {-25.5 0 25.5} {
    rect psd [expr {$x - 0.2}] [expr {$y_c - 17.5}] [expr {$x + 0.2}] [expr {$y_c + 18.5}]
    rect psc [expr {$x - 0.085}] [expr {$y_c - 17}] [expr {$x + 0.085}] [expr {$y_c + 18}]
    rect locali [expr {$x - 0.085}] [expr {$y_c - 17.5}] [expr {$x + 0.085}] [expr {$y_c + 18.5}]
}
foreach y_r $y_rows {
    via1 -106 $y_r
    via1 106 $y_r
}

# run the trunks
set top_row [expr {3 * $pair_pitch}]
foreach {sign} {-1 1} {
    trunk [expr {$x_tail * $sign}] 8.5 [expr {$y_tailbus + 0.5}]
    trunk [expr {$x_gate * $sign}] [expr {$pair_w / 2 + 0.7}] [expr {$top_row + $pair_w / 2 + 2.7}]
    trunk [expr {$x_out * $sign}] [expr {$y_c - 2.5}] [expr {$y_a - 1.5}]
    trunk [expr {$x_src * $sign}] [expr {$y_a + 1.5}] [expr {$y_b + 1.6}]
}
# run both fold trunks over the same span
foreach {sign} {-1 1} {
    trunk [expr {$x_fold * $sign}] [expr {[lindex $y_rows 1] - 6.5}] [expr {$top_row + 3.5}]
}

# label the ports in subcircuit order
port_label vgp metal3 -$x_gate 60 1
port_label vgn metal3 $x_gate 60 2
port_label outp metal3 $x_out 60 3
port_label outn metal3 -$x_out 60 4
port_label ctl metal1 0 [expr {$y_ctl + 0.2}] 5
port_label foldp metal3 -$x_fold 60 6
port_label foldn metal3 $x_fold 60 7
port_label vbt metal1 0 [expr {[gate_y pfet $y_a 20] + 0.2}] 8
port_label vbp metal1 0 [expr {$y_vbp + 0.2}] 9
port_label vbpc metal2 0 [expr {[gate_y pfet $y_a $cp_w] + 1.2}] 10
port_label vbnc metal2 0 $y_vbnc 11
port_label vdd metal2 0 $y_vddbus 12
port_label vss metal2 0 $y_d 13

# write the cell
file mkdir build/layout
cd build/layout
gds write $top.gds
quit -noprompt
