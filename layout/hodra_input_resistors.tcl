# Hodra input resistors layout

# Every coordinate is in um, with the origin at the centre of the strip array.
set top hodra_input_resistors
set strip_length 501.6

source layout/common/microns.tcl

drc off
load $top
snap internal

# place the strips and their tap ring
# Eighteen strips side by side, listed from the left: a dummy, the two legs interleaved and
# another dummy. Magic extracts every strip at exactly the length given to the generator.
set order {d p n p n p n p n p n p n p n p n d}
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $strip_length \
    nx [llength $order] m 1 guard 1 full_metal 1]
load $cell
set heads [extent xpolycontact]
set bodies [extent ppolyres]
set ring [extent psubdiffcont]
set well [extent pwell]
load $top
box values 0 0 0 0
getcell $cell child 0 0 parent 0 0

# measure the strips and their end contacts
set pitch [expr {([lindex $heads 2] - [lindex $heads 0] - 0.35) / ([llength $order] - 1)}]
set first [expr {[lindex $heads 0] + 0.175}]
set head_middle(top) [expr {([lindex $heads 3] + [lindex $bodies 3]) / 2}]
set head_middle(bottom) [expr {([lindex $heads 1] + [lindex $bodies 1]) / 2}]
proc strip_x {index} {
    global first pitch
    return [expr {$first + $index * $pitch}]
}

# widen the contact met1 of every strip end to carry a via
for {set index 0} {$index < [llength $order]} {incr index} {
    set x [strip_x $index]
    foreach end {top bottom} {
        rect metal1 [expr {$x - 0.16}] [expr {$head_middle($end) - 1.0}] \
            [expr {$x + 0.16}] [expr {$head_middle($end) + 1.0}]
    }
}

# join each leg's strips in series, strip to strip two along
# Both legs' straps are two pitches long with one via at each end. The positive leg's straps
# take the outer met2 track at each end, the negative leg's the inner one, because their spans
# overlap by one pitch.
proc strap {from to end track} {
    global head_middle
    set side [expr {$end eq "top" ? 1 : -1}]
    set y [expr {$head_middle($end) + $side * ($track eq "outer" ? 0.35 : -0.35)}]
    set x1 [strip_x $from]
    set x2 [strip_x $to]
    via1 $x1 $y
    via1 $x2 $y
    rect metal2 [expr {$x1 - 0.3}] [expr {$y - 0.18}] [expr {$x2 + 0.3}] [expr {$y + 0.18}]
}
foreach leg {p n} track {outer inner} {
    set strips [lsearch -all $order $leg]
    for {set k 0} {$k < [llength $strips] - 1} {incr k} {
        strap [lindex $strips $k] [lindex $strips [expr {$k + 1}]] \
            [expr {$k % 2 == 0 ? "top" : "bottom"}] $track
    }
    set ends($leg) [list [lindex $strips 0] [lindex $strips end]]
}

# run met1 over the tap ring, out to the cell's edge
# The ring from the generator has its contacts on local interconnect only.
lassign $ring left bottom right upper
lassign $well edge_left edge_bottom edge_right edge_top
set inner 0.2
rect metal1 $edge_left $edge_bottom [expr {$left + $inner}] $edge_top
rect metal1 [expr {$right - $inner}] $edge_bottom $edge_right $edge_top
rect metal1 $edge_left [expr {$upper - $inner}] $edge_right $edge_top
rect metal1 $edge_left $edge_bottom $edge_right [expr {$bottom + $inner}]
rect mcon $left [expr {$bottom + 0.5}] [expr {$left + 0.17}] [expr {$upper - 0.5}]
rect mcon [expr {$right - 0.17}] [expr {$bottom + 0.5}] $right [expr {$upper - 0.5}]
rect mcon [expr {$left + 0.5}] [expr {$upper - 0.17}] [expr {$right - 0.5}] $upper
rect mcon [expr {$left + 0.5}] $bottom [expr {$right - 0.5}] [expr {$bottom + 0.17}]

# tie both ends of the dummies to the ring
foreach index [lsearch -all $order d] {
    set x [strip_x $index]
    foreach end {top bottom} {
        set y $head_middle($end)
        if {$x < 0} {
            rect metal1 [expr {$left + 0.1}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
        } else {
            rect metal1 $x [expr {$y - 0.5}] [expr {$right - 0.1}] [expr {$y + 0.5}]
        }
    }
}

# bring the leg ends down to the bottom edge on met2
set port_bottom [expr {$edge_bottom - 0.5}]
proc port_stub {index} {
    global head_middle port_bottom
    set x [strip_x $index]
    via1 $x $head_middle(bottom)
    rect metal2 [expr {$x - 0.18}] $port_bottom [expr {$x + 0.18}] [expr {$head_middle(bottom) + 0.3}]
    return $x
}

# label the ports in the schematic's order
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
set label_y [expr {$port_bottom + 0.2}]
port_label xp metal2 [port_stub [lindex $ends(p) 0]] $label_y 1
port_label xn metal2 [port_stub [lindex $ends(n) 0]] $label_y 2
port_label vgp metal2 [port_stub [lindex $ends(p) 1]] $label_y 3
port_label vgn metal2 [port_stub [lindex $ends(n) 1]] $label_y 4
port_label vss metal1 [expr {$edge_left + 0.1}] 0 5

# write the cell
file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
