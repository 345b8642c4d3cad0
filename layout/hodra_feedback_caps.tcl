# Hodra feedback and CMFB capacitor layout

# Every coordinate is in um, with the origin at the centre of the main array.
set top hodra_feedback_caps

source layout/common/microns.tcl

# main array, rows from the top, ring and centre row of dummies (..)
# fp and fn are Cfp and Cfn, pK and nK the gain-trim bits. The array is point symmetric about
# its centre with p and n exchanged, so Cfp and Cfn, and tpK and tnK, see the same wiring. The
# dummy row through the centre lets the 21 units of Cf and the 4 and 8 units of bits 2 and 3
# share the array's centroid exactly. Bit 0 sits one row above the centre and bit 1 half a row
# below it.
set map {
    {.. .. .. .. .. .. .. .. .. .. ..}
    {.. fn fp fn fn fp fn fn fp fn ..}
    {.. fp fn fp fp n1 fp fp fn fp ..}
    {.. fn fp n3 p3 p1 p3 n3 fp fn ..}
    {.. n3 p3 n2 p2 p0 p2 n2 p3 n3 ..}
    {.. .. .. .. .. .. .. .. .. .. ..}
    {.. p3 n3 p2 n2 n0 n2 p2 n3 p3 ..}
    {.. fp fn p3 n3 n1 n3 p3 fn fp ..}
    {.. fn fp fn fn p1 fn fn fp fn ..}
    {.. fp fn fp fp fn fp fp fn fp ..}
    {.. .. .. .. .. .. .. .. .. .. ..}
}
set pitch_x 33.0

# CMFB row: Cs p (sp) and Cs n (sn) share one centroid, Cr p and n sit inside the end dummies
set small_map {.. rn sp sn sp sn sn sp sn sp rp ..}
set small_pitch 14.2

# order the top plate tracks in a channel from its own row outwards
# A p unit reaches up into the channel above its row and an n unit down into the one below.
# The bank's smaller bits run furthest from the plates' edges.
set p_order {vgp tp3 tp2 tp1 tp0}
set n_order {vgn tn3 tn2 tn1 tn0}

# set the pitch of the met4 channel lines and the met5 trunk lines
# A vss shield runs between every two top plate lines. The bank parks an unused bit on the
# output, so any coupling between two top plate nets would move the trim's steps.
set track_pitch 1.5
set trunk_pitch 3.2

# set the offsets of the plate connections in a unit's own frame
set finger_x -3.0
set finger_y 13.5
set bottom_offset 4.0

# name the plates of each token
proc plates {token} {
    switch -glob $token {
        fp {return {vgp outn}}
        fn {return {vgn outp}}
        p? {return [list tp[string index $token 1] outn]}
        n? {return [list tn[string index $token 1] outp]}
        sp {return {outp ctl}}
        sn {return {outn ctl}}
        rp {return {crp1 crp2}}
        rn {return {crn1 crn2}}
        default {return {vss vss}}
    }
}

# make one unit from the PDK generator and measure its plates
# A dummy keeps the generator's full met4 contact, where its short and the met5 shields land. An
# active unit's contact is cut down to a landing at x y, or at the plate's centre, because Magic
# counts a full contact over the plate as about 80 fF more to the bottom plate of a 29.85 um
# unit, which the kit's model already holds. The generator names a cell by its parameters, so an
# active unit asks for another ccov to get a cell of its own.
proc unit {size {landing {}}} {
    set coverage [expr {$landing eq {} ? 100 : 1}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size nx 1 ny 1 \
        dummy 0 square 0 bconnect 0 tconnect 0 ccov $coverage]
    load $cell
    lassign [extent mimcap] x1 y1 x2 y2
    if {$landing eq "centre"} {
        set landing [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    if {$landing ne {}} {
        land {*}$landing
    }
    return [dict create cell $cell capm [list $x1 $y1 $x2 $y2] met3 [extent metal3]]
}

# replace the loaded unit's top plate contact by a 2 um landing at x y
# Erasing the contact also takes the plate from under it, so the plate is painted back. The
# landing holds a 5 by 5 array of via3 cuts under the riser's via4 and leaves 4 um2 of met4
# over the plate. Met4 keeps the generator's 5 nm margin around the contact.
proc land {x y} {
    set plate [extent mimcap]
    lassign [extent mimcc] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase mimcc
    box values [um [expr {$x1 - 0.005}]] [um [expr {$y1 - 0.005}]] [um [expr {$x2 + 0.005}]] [um [expr {$y2 + 0.005}]]
    erase metal4
    rect mimcap {*}$plate
    rect mimcc [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal4 [expr {$x - 1.005}] [expr {$y - 1.005}] [expr {$x + 1.005}] [expr {$y + 1.005}]
}

# place a unit with its origin at x y, turned by 180 degrees when flip is set
proc place {unit x y flip} {
    global top
    load $top
    box values 0 0 0 0
    getcell [dict get $unit cell] [expr {$flip ? 180 : 0}] child 0 0 \
        parent [expr {round($x / 0.005)}] [expr {round($y / 0.005)}]
}

# short a dummy's top plate to its bottom contact strip on met4
proc short_plates {unit x y flip} {
    lassign [dict get $unit capm] x1 y1 x2 y2
    set sign [expr {$flip ? -1 : 1}]
    rect metal4 [expr {$x + $sign * ($x2 - 0.3)}] [expr {$y + $sign * ($y1 + 0.3)}] \
        [expr {$x + $sign * ([lindex [dict get $unit met3] 2] - 0.1)}] [expr {$y + $sign * ($y2 - 0.3)}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# draw a met5 line between two via4 centres on one vertical
proc riser {x y1 y2} {
    rect metal5 [expr {$x - 0.8}] [expr {min($y1, $y2) - 0.8}] [expr {$x + 0.8}] [expr {max($y1, $y2) + 0.8}]
}

# step from met2 to met4 through a met3 pad
proc stack_2_4 {x y} {
    rect metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via2 $x $y
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

drc off
set big [unit 29.85 [list $finger_x $finger_y]]
set big_dummy [unit 29.85]
set small [unit 11.03 centre]
set small_dummy [unit 11.03]
load $top
snap internal
lassign [dict get $big capm] cx1 cy1 cx2 cy2
lassign [dict get $big met3] mx1 my1 mx2 my2

# list the p nets and n nets of each row
set rows [llength $map]
set half [expr {$rows / 2}]
for {set r -$half} {$r <= $half} {incr r} {
    set row_p($r) {}
    set row_n($r) {}
    foreach token [lindex $map [expr {$half - $r}]] {
        lassign [plates $token] net bottom_net
        if {$bottom_net eq "outn"} {
            lappend row_p($r) $net
        } elseif {$bottom_net eq "outp"} {
            lappend row_n($r) $net
        }
    }
}

# space the rows evenly, with room in every channel for the fullest one's tracks
# The p tracks of the row below fill a channel from the bottom and the n tracks of the row
# above from the top, each followed by a shield, 1.5 um clear of the plates. Even rows keep
# the centroids of the map.
set most 0
for {set r -$half} {$r < $half} {incr r} {
    set up [expr {$r + 1}]
    set upward($r) [lmap net $p_order {expr {$net in $row_p($r) ? $net : [continue]}}]
    set downward($r) [lmap net $n_order {expr {$net in $row_n($up) ? $net : [continue]}}]
    set most [expr {max($most, 2 * ([llength $upward($r)] + [llength $downward($r)]) - 1)}]
}
set gap [expr {4.0 + $track_pitch * ($most - 1)}]
for {set r -$half} {$r <= $half} {incr r} {
    set row_y($r) [expr {$r * (2 * $my2 + $gap)}]
}
for {set r -$half} {$r < $half} {incr r} {
    set bottom_track [expr {$row_y($r) + $my2 + 2.0}]
    set shields($r) {}
    set slot 0
    foreach net $upward($r) {
        set track_y($r,$net) [expr {$bottom_track + $track_pitch * $slot}]
        lappend shields($r) [expr {$bottom_track + $track_pitch * ($slot + 1)}]
        incr slot 2
    }
    set slot [expr {$most - 1}]
    foreach net $downward($r) {
        set track_y($r,$net) [expr {$bottom_track + $track_pitch * $slot}]
        lappend shields($r) [expr {$bottom_track + $track_pitch * ($slot - 1)}]
        incr slot -2
    }
    set shields($r) [lsort -real -unique $shields($r)]
}

# place the main array
# A p unit keeps the generator's orientation and an n unit is turned, as is every dummy below
# the centre row or left of the centre, so each unit has a point-symmetric partner.
for {set r -$half} {$r <= $half} {incr r} {
    for {set c -$half} {$c <= $half} {incr c} {
        set token [lindex $map [expr {$half - $r}] [expr {$c + $half}]]
        set x [expr {$c * $pitch_x}]
        set y $row_y($r)
        if {$token eq ".."} {
            set flip [expr {$r < 0 || ($r == 0 && $c < 0)}]
            place $big_dummy $x $y $flip
        } else {
            set flip [expr {[lindex [plates $token] 1] eq "outp"}]
            place $big $x $y $flip
        }
        set cell($c,$r) [list $token $x $y $flip]
    }
}

# short the dummies and join neighbouring dummies on met3
foreach key [array names cell] {
    lassign $cell($key) token x y flip
    if {$token ne ".."} {
        continue
    }
    short_plates $big_dummy $x $y $flip
    lassign [split $key ,] c r
    set right [expr {$c + 1}],$r
    if {[info exists cell($right)] && [lindex $cell($right) 0] eq ".."} {
        rect metal3 [expr {$x + $mx2 - 0.5}] [expr {$y - 10}] [expr {$x + $pitch_x - $mx2 + 0.5}] [expr {$y + 10}]
    }
    set above $c,[expr {$r + 1}]
    if {[info exists cell($above)] && [lindex $cell($above) 0] eq ".."} {
        rect metal3 [expr {$x - 10}] [expr {$y + $my2 - 0.5}] [expr {$x + 10}] [expr {$row_y([expr {$r + 1}]) - $my2 + 0.5}]
    }
}

# join the bottom plates to met2 tracks, outn above each row's centre and outp below
# The via2 sits on the plate's contact strip, clear of the MIM layer.
set strip_x [expr {$cx2 + 0.55}]
foreach key [array names cell] {
    lassign $cell($key) token x y flip
    if {$token eq ".."} {
        continue
    }
    set sign [expr {$flip ? -1 : 1}]
    set vx [expr {$x + $sign * $strip_x}]
    set vy [expr {$y + $sign * $bottom_offset}]
    via2 $vx $vy
    lappend bottom([lindex [plates $token] 1],$vy) $vx
}

# set the cell's edges from the array, its ring and the CMFB row below
set ring_centre [expr {$half * $pitch_x}]
set ring_x [expr {$ring_centre + $mx2}]
set edge_x [expr {$ring_x + 10.0}]
set edge_top [expr {$row_y($half) + $my2 + 1.0}]
set small_y [expr {$row_y(-$half) - $my2 - 14.0}]
set small_bus_y [dict create outn [expr {$small_y - 10.0}] outp [expr {$small_y - 13.0}]]
set edge_bottom [expr {$small_y - 16.0}]

# draw the outn and outp tracks to met2 buses up each side
foreach key [array names bottom] {
    lassign [split $key ,] net vy
    set xs [lsort -real $bottom($key)]
    if {$net eq "outn"} {
        rect metal2 -$edge_x [expr {$vy - 0.4}] [expr {[lindex $xs end] + 0.5}] [expr {$vy + 0.4}]
    } else {
        rect metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$vy - 0.4}] $edge_x [expr {$vy + 0.4}]
    }
}
rect metal2 -$edge_x $edge_bottom [expr {-$edge_x + 2}] $edge_top
rect metal2 [expr {$edge_x - 2}] $edge_bottom $edge_x $edge_top

# place the trunks over the ring's side columns, p nets left and n nets right, between shields
set index -4
foreach net [lreverse $p_order] partner [lreverse $n_order] {
    set trunk_x($net) [expr {-$ring_centre + $index * $trunk_pitch}]
    set trunk_x($partner) [expr {-$trunk_x($net)}]
    incr index 2
}

# take each top plate up or down to its channel track on met5
for {set r -$half} {$r <= $half} {incr r} {
    for {set c -$half} {$c <= $half} {incr c} {
        lassign $cell($c,$r) token x y flip
        if {$token eq ".."} {
            continue
        }
        set net [lindex [plates $token] 0]
        if {$flip} {
            set channel [expr {$r - 1}],$net
            set fx [expr {$x - $finger_x}]
            set fy [expr {$y - $finger_y}]
        } else {
            set channel $r,$net
            set fx [expr {$x + $finger_x}]
            set fy [expr {$y + $finger_y}]
        }
        via4 $fx $fy
        via4 $fx $track_y($channel)
        riser $fx $fy $track_y($channel)
        lappend track_ends($channel) $fx
    }
}

# run the channel tracks on met4 to their trunks, and the trunks to the cell's edge
foreach key [array names track_y] {
    lassign [split $key ,] r net
    set ty $track_y($key)
    set tx $trunk_x($net)
    via4 $tx $ty
    set xs [lsort -real [concat $track_ends($key) $tx]]
    rect metal4 [expr {[lindex $xs 0] - 0.7}] [expr {$ty - 0.5}] [expr {[lindex $xs end] + 0.7}] [expr {$ty + 0.5}]
    lappend trunk_ys($net) $ty
}
foreach net [array names trunk_ys] {
    set ys [lsort -real $trunk_ys($net)]
    if {$net in $p_order} {
        riser $trunk_x($net) [lindex $ys 0] [expr {$edge_top - 0.8}]
    } else {
        riser $trunk_x($net) [lindex $ys end] [expr {$edge_bottom + 0.8}]
    }
}

# run the channel shields across the array, each end on a via3 to the ring's met3 bridge
foreach r [array names shields] {
    foreach sy $shields($r) {
        rect metal4 [expr {-$ring_centre - 0.5}] [expr {$sy - 0.5}] [expr {$ring_centre + 0.5}] [expr {$sy + 0.5}]
        foreach x [list -$ring_centre $ring_centre] {
            rect via3 [expr {$x - 0.16}] [expr {$sy - 0.16}] [expr {$x + 0.16}] [expr {$sy + 0.16}]
        }
    }
}

# lay met5 shields between the trunks as far as they run, each on a via4 to every ring dummy
foreach side {-1 1} {
    foreach offset {-3 -1 1 3} {
        set sx [expr {$side * ($ring_centre + $offset * $trunk_pitch)}]
        for {set r -$half} {$r <= $half} {incr r} {
            via4 $sx $row_y($r)
        }
        if {$side < 0} {
            riser $sx $row_y(-$half) [expr {$edge_top - 0.8}]
        } else {
            riser $sx [expr {$edge_bottom + 0.8}] $row_y($half)
        }
    }
}

# place the CMFB row
lassign [dict get $small capm] sx1 sy1 sx2 sy2
lassign [dict get $small met3] sm1 sn1 sm2 sn2
set small_centre [expr {($sx1 + $sx2) / 2}]
set small_count [llength $small_map]
for {set j 0} {$j < $small_count} {incr j} {
    set x [expr {($j - ($small_count - 1) / 2.0) * $small_pitch}]
    set token [lindex $small_map $j]
    place [expr {$token eq ".." ? $small_dummy : $small}] $x $small_y 0
    lassign [plates $token] top_net bottom_net
    set tx [expr {$x + $small_centre}]

    # tie the end dummies to the main array's ring
    if {$token eq ".."} {
        short_plates $small_dummy $x $small_y 0
        rect metal3 [expr {$x - 2}] [expr {$small_y + $sn2 - 0.5}] [expr {$x + 2}] \
            [expr {$row_y(-$half) - $my2 + 0.5}]
        continue
    }

    # join Cs bottom plates into one ctl plate
    if {$bottom_net eq "ctl" && [lindex $small_map [expr {$j + 1}]] in {sp sn}} {
        rect metal3 [expr {$x + $sm2 - 0.5}] [expr {$small_y + $sn1}] [expr {$x + $small_pitch - $sm2 + 0.5}] \
            [expr {$small_y + $sn2}]
    }

    # take Cs top plates down to the outp and outn buses, Cr plates down to the edge
    via4 $tx $small_y
    if {$top_net in {outp outn}} {
        set by [dict get $small_bus_y $top_net]
        via4 $tx $by
        riser $tx $by $small_y
        lappend small_x($top_net) $tx
    } else {
        riser $tx [expr {$edge_bottom + 0.8}] $small_y
        set stub [expr {$x + ($sx2 + $sm2) / 2}]
        rect metal3 [expr {$stub - 0.7}] $edge_bottom [expr {$stub + 0.7}] [expr {$small_y + $sn1 + 0.5}]
        set port_x($top_net) $tx
        set port_x($bottom_net) $stub
    }
}

# bring ctl down to the edge between the two middle units
rect metal3 -1 $edge_bottom 1 [expr {$small_y + $sn1 + 0.5}]
set port_x(ctl) 0

# join the CMFB row's outn and outp buses to the side buses on met2
# Met2 passes under the n trunks with a sixth of the coupling that met4 would have.
foreach net {outn outp} side {-1 1} {
    set xs [lsort -real $small_x($net)]
    set by [dict get $small_bus_y $net]
    set sx [expr {$side < 0 ? [lindex $xs 0] - 2 : [lindex $xs end] + 2}]
    rect metal4 [expr {min($sx, [lindex $xs 0]) - 1}] [expr {$by - 1}] [expr {max($sx, [lindex $xs end]) + 1}] [expr {$by + 1}]
    stack_2_4 $sx $by
    rect metal2 [expr {$side * $edge_x}] [expr {$by - 0.5}] [expr {$sx - $side * 0.6}] [expr {$by + 0.5}]
}

# bring vss out to both sides on met3 from the centre row
rect metal3 -$edge_x -3 [expr {-$ring_x + 0.5}] 3
rect metal3 [expr {$ring_x - 0.5}] -3 $edge_x 3

# tap the substrate under each vss arm
# The tap ties the extracted substrate to vss, so the plates' parasitics land on vss.
foreach x [list [expr {-$ring_x - 4.0}] [expr {$ring_x + 4.0}]] {
    rect psd [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3
    rect psc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
    rect locali [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] 0.2
    rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
    rect metal1 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3
    rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
    rect metal2 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3
    via2 $x 0
}

# label the ports in the schematic's order, each on its metal at the cell's edge
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
set index 1
foreach net {vgp vgn outp outn tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 ctl crp1 crp2 crn1 crn2 vss} {
    switch -glob $net {
        vgp - tp? {
            set x $trunk_x($net)
            port_label $net metal5 [expr {$x - 0.8}] [expr {$edge_top - 1}] [expr {$x + 0.8}] $edge_top $index
        }
        vgn - tn? {
            set x $trunk_x($net)
            port_label $net metal5 [expr {$x - 0.8}] $edge_bottom [expr {$x + 0.8}] [expr {$edge_bottom + 1}] $index
        }
        outn {
            port_label $net metal2 -$edge_x [expr {$edge_top - 1}] [expr {-$edge_x + 2}] $edge_top $index
        }
        outp {
            port_label $net metal2 [expr {$edge_x - 2}] $edge_bottom $edge_x [expr {$edge_bottom + 1}] $index
        }
        crp1 - crn1 {
            set x $port_x($net)
            port_label $net metal5 [expr {$x - 0.8}] $edge_bottom [expr {$x + 0.8}] [expr {$edge_bottom + 1}] $index
        }
        ctl - crp2 - crn2 {
            set x $port_x($net)
            port_label $net metal3 [expr {$x - 0.7}] $edge_bottom [expr {$x + 0.7}] [expr {$edge_bottom + 1}] $index
        }
        vss {
            port_label $net metal3 -$edge_x -3 [expr {-$edge_x + 1}] 3 $index
        }
    }
    incr index
}

# write the cell
file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
