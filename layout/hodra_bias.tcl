# Hodra bias generator layout

# Every coordinate is in um. The met3 trunks stand at the left and the device rows run to their
# right, each row with its source and drain tracks below and its gate tracks above.
set top hodra_bias

source layout/common/microns.tcl

proc via2 {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# generate a one-finger device once and measure it about its origin
# The generator moves the diffusion off the origin when one gate contact is left out, so the
# diffusion, the stripes and the gate contact are measured.
proc make {kind w l} {
    global top made
    if {[info exists made($kind/$w/$l)]} {
        return $made($kind/$w/$l)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    load $cell
    set type [string index $kind 0]
    set diffusion [extent ${type}diff]
    set contacts [extent ${type}diffc]
    set poly [extent polycont]
    load $top
    set made($kind/$w/$l) [dict create cell $cell left [lindex $diffusion 0] right [lindex $diffusion 2] \
        bottom [lindex $diffusion 1] high [lindex $contacts 3] \
        source [expr {[lindex $contacts 0] + 0.085}] drain [expr {[lindex $contacts 2] - 0.085}] \
        gate [expr {([lindex $poly 1] + [lindex $poly 3]) / 2}]]
    return $made($kind/$w/$l)
}

# draw a horizontal tap bar, ntap or ptap, 0.42 um across with contacts to met1
proc tap_bar {type x1 x2 y} {
    rect [expr {$type eq "n" ? "nsd" : "psd"}] $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set inner [list [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]]
    rect [expr {$type eq "n" ? "nsc" : "psc"}] {*}$inner
    rect mcon {*}$inner
}

# draw one row of one-finger devices from a pattern of letters
# Each letter names a device as kind, w, l, source, gate and drain, the source on the left
# stripe, and a bar (|) places a tap column. The row's tap bar lies below its tracks and reaches
# the supply's trunk.
proc row {name tap pattern devices} {
    global y x_rows trunk tracky trackx right_end
    set supply [expr {$tap eq "n" ? "vdd" : "vss"}]
    set x_trunk [dict get $trunk $supply]
    set y_tap $y
    tap_bar $tap [expr {$x_trunk - 0.3}] [expr {$x_rows + [row_length $pattern $devices]}] $y_tap
    rect metal2 [expr {$x_trunk - 0.3}] [expr {$y - 0.18}] [expr {$x_trunk + 0.8}] [expr {$y + 0.18}]
    via1 [expr {$x_trunk + 0.5}] $y
    set tracky($name.tap.$supply) $y
    set trackx($name.tap.$supply) {}

    # stack the source and drain tracks, then the devices
    set below {}
    set above {}
    foreach letter $pattern {
        if {$letter eq "|"} {
            continue
        }
        lassign [dict get $devices $letter] kind w l source gate drain
        foreach net [list $source $drain] {
            if {$net ni $below} {
                lappend below $net
            }
        }
        if {$gate ni $above} {
            lappend above $gate
        }
    }
    set y [expr {$y + 1.0}]
    foreach net $below {
        set tracky($name.$net) $y
        set y [expr {$y + 0.6}]
    }
    set y_devices [expr {$y + 0.3}]

    # place the devices and strap their stripes and gates
    set x $x_rows
    set gates {}
    set columns {}
    foreach letter $pattern {
        if {$letter eq "|"} {
            lappend columns [expr {$x + 0.4}]
            set x [expr {$x + 1.6}]
            continue
        }
        lassign [dict get $devices $letter] kind w l source gate drain
        set device [make $kind $w $l]
        set x0 [expr {$x - [dict get $device left]}]
        set y0 [expr {$y_devices - [dict get $device bottom]}]
        box values 0 0 0 0
        getcell [dict get $device cell] child 0 0 parent [expr {round($x0 / 0.005)}] [expr {round($y0 / 0.005)}]
        strap $name.$source [expr {$x0 + [dict get $device source]}] [expr {$y0 + [dict get $device high]}]
        strap $name.$drain [expr {$x0 + [dict get $device drain]}] [expr {$y0 + [dict get $device high]}]
        lappend gates [list $gate $x0 [expr {$y0 + [dict get $device gate]}]]
        set x [expr {$x0 + [dict get $device right] + 0.8}]
    }
    set right_end [expr {max($right_end, $x)}]

    # raise the tap columns from the tap bar to the top of the devices
    # Columns carry no met1, so they stay clear of the straps and reach the bar through li.
    set y_top [expr {[tcl::mathfunc::max {*}[lmap entry $gates {lindex $entry 2}]] + 0.3}]
    foreach x_column $columns {
        rect [expr {$tap eq "n" ? "nsd" : "psd"}] [expr {$x_column - 0.21}] $y_tap [expr {$x_column + 0.21}] $y_top
        rect locali [expr {$x_column - 0.085}] $y_tap [expr {$x_column + 0.085}] $y_top
        rect [expr {$tap eq "n" ? "nsc" : "psc"}] [expr {$x_column - 0.085}] [expr {$y_tap + 0.5}] \
            [expr {$x_column + 0.085}] [expr {$y_top - 0.3}]
    }

    # run the gate tracks above the highest gate contact
    set y [expr {$y_top + 0.5}]
    foreach net $above {
        set tracky($name.gate.$net) $y
        set y [expr {$y + 0.6}]
    }
    foreach entry $gates {
        lassign $entry net x_gate y_gate
        strap $name.gate.$net $x_gate $y_gate
    }
    set y [expr {$y + 0.6}]
}

# add up a row's length
proc row_length {pattern devices} {
    set length 0
    foreach letter $pattern {
        if {$letter eq "|"} {
            set length [expr {$length + 1.6}]
            continue
        }
        lassign [dict get $devices $letter] kind w l
        set device [make $kind $w $l]
        set length [expr {$length + [dict get $device right] - [dict get $device left] + 0.8}]
    }
    return $length
}

drc off
load $top
snap internal

# assign the met3 trunks, 1 um apart
set trunk {}
set x 0
foreach net {vss vdd ibias vbt vbp vbpc vbnc vbd vbcm dp pcas rsrc ncas rfold} {
    dict set trunk $net $x
    set x [expr {$x + 1.0}]
}
set x_rows [expr {$x + 1.0}]
set right_end $x_rows
set y 0

# sink replica, one stack of the OTA's sinks, the narrow sink replica under vbnc, and the nmos
# cascode diode at the cascode's finger width beside the replica's cascode in two fingers
row nmos p {| s | m | t | n | d r c r d |} {
    s {nfet_01v8 21.5 18 vss vbcm rsink}
    m {nfet_01v8 21.5 18 rsink vbcm rsinkt}
    t {nfet_01v8 21.5 4 rsinkt vbcm rfold}
    n {nfet_01v8 2.4 20 vss vbnc ncas}
    r {nfet_01v8 20 2 rfold vbnc vbcm}
    c {nfet_01v8 15 2 ncas vbnc vbnc}
    d {nfet_01v8 15 2 vss vss vss}
}

# reference diode and its mirror legs, interdigitated with end dummies
# Each leg's fingers sit symmetric about the row's centre where the count allows, and the
# third finger of each three-finger leg sits next to the centre.
row legs p {d t p r c n p r t c n c r p t d} {
    r {nfet_01v8 2 8 vss ibias ibias}
    t {nfet_01v8 2 8 vss ibias vbt}
    p {nfet_01v8 2 8 vss ibias vbp}
    c {nfet_01v8 2 8 vss ibias vbpc}
    n {nfet_01v8 2 8 vss ibias vbd}
    d {nfet_01v8 2 8 vss vss vss}
}

# leave room for the n-well edge
set y [expr {$y + 1.5}]
set well_bottom [expr {$y - 0.8}]

# pmos diodes and replicas, each group between its own end dummies
# The tail diode and the pmos cascodes keep the OTA's finger widths. The source group holds the
# source diode, the vbnc source and the replica's source, one unit each, and the narrow source
# replica. A tap column stands beside every tall device.
row pmos n {| e t a e | f p s b q f | g h | k h | c h | g |} {
    t {pfet_01v8 20 1 vdd vbt vbt}
    a {pfet_01v8 30 1 vdd vbt rsrc}
    e {pfet_01v8 20 1 vdd vdd vdd}
    p {pfet_01v8_lvt 4 4 vdd vbp dp}
    s {pfet_01v8_lvt 4 4 vdd vbp vbnc}
    b {pfet_01v8_lvt 4 4 vdd vbp rsrc}
    q {pfet_01v8_lvt 1.7 4 vdd vbpc pcas}
    f {pfet_01v8_lvt 4 4 vdd vdd vdd}
    k {pfet_01v8_lvt 30 4 dp vbpc vbp}
    c {pfet_01v8_lvt 30 4 pcas vbpc vbpc}
    h {pfet_01v8_lvt 25 4 rsrc vbpc vbcm}
    g {pfet_01v8_lvt 30 4 vdd vdd vdd}
}

# DAC diode and the replica's DAC share, 35 units in seven rows with end dummies
# The replica's four units sit about the array's centre.
set dac {
    u {pfet_01v8_lvt 1 20 vdd vbd vbd}
    r {pfet_01v8_lvt 1 20 vdd vbd vbcm}
    d {pfet_01v8_lvt 1 20 vdd vdd vdd}
}
row dac0 n {d u u u u u d} $dac
row dac1 n {d u u u u u d} $dac
row dac2 n {d u u r u u d} $dac
row dac3 n {d u r u r u d} $dac
row dac4 n {d u u r u u d} $dac
row dac5 n {d u u u u u d} $dac
row dac6 n {d u u u u u d} $dac

# cover the pmos rows with one n-well
rect nwell -1.0 $well_bottom [expr {$right_end + 0.6}] [expr {$y - 0.2}]

# draw the met2 tracks, each joined to its trunk when it has one
foreach track [array names tracky] {
    set net [lindex [split $track .] end]
    set used $trackx($track)
    set ty $tracky($track)
    if {[dict exists $trunk $net]} {
        set x_trunk [dict get $trunk $net]
        lappend used $x_trunk
        via2 $x_trunk $ty
        lappend trunk_y($net) $ty
    }
    if {[string match *.tap.* $track]} {
        continue
    }
    set used [lsort -real $used]
    rect metal2 [expr {[lindex $used 0] - 0.3}] [expr {$ty - 0.18}] [expr {[lindex $used end] + 0.3}] [expr {$ty + 0.18}]
}

# run the trunks
foreach net [dict keys $trunk] {
    set ys [lsort -real $trunk_y($net)]
    set x_trunk [dict get $trunk $net]
    rect metal3 [expr {$x_trunk - 0.25}] [expr {[lindex $ys 0] - 0.41}] [expr {$x_trunk + 0.25}] [expr {[lindex $ys end] + 0.41}]
    set label_y($net) [expr {[lindex $ys end] + 0.3}]
}

# label the ports in the schematic's order
set index 1
foreach net {ibias vbt vbp vbpc vbnc vbd vbcm vdd vss} {
    box values [um [dict get $trunk $net]] [um $label_y($net)] [um [dict get $trunk $net]] [um $label_y($net)]
    label $net c metal3
    port make $index
    incr index
}

# write the cell
file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
