# Hodra switch cell engine

# Every coordinate is in Magic's internal unit of 5 nm.
snap internal
# Straps and tracks are 0.26 um wide, one via1 landing, on a 0.48 um track pitch.
set half 26
set pitch 96

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# find one layer's bounds in the loaded cell
proc extent {layer} {
    select top cell
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

# generate one device, tied to its guard ring on one side, and measure it
# The generator moves the diffusion off the origin when only one gate contact is drawn, so the
# contacts are measured rather than computed.
proc device {kind w l side} {
    global top
    if {[string match pfet* $kind]} {
        set contact pdiffc
        set parameters [list w $w l $l guard 1 topc 1 botc 0]
    } else {
        set contact ndiffc
        set parameters [list w $w l $l guard 1 topc 0 botc 1]
    }
    lappend parameters [expr {$side < 0 ? "viagl" : "viagr"}] 100
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$parameters]
    load $cell
    set contacts [extent $contact]
    set gate [extent polycont]
    select top cell
    set outline [box values]
    set ring [property FIXED_BBOX]
    load $top
    return [dict create cell $cell \
        left [expr {[lindex $contacts 0] + 17}] right [expr {[lindex $contacts 2] - 17}] \
        middle [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2}] \
        gate [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}] \
        ring [lindex $ring [expr {$side < 0 ? 0 : 2}]] \
        width [expr {[lindex $outline 2] - [lindex $outline 0]}] \
        bottom [lindex $outline 1] top [lindex $outline 3]]
}

# drop a met1 strap from a terminal to a met2 track, with its via
# The strap runs 0.04 um past the via so that met1 keeps its 0.085 um end enclosure.
proc strap {track x y} {
    global half trackx tracky
    set ty $tracky($track)
    set low [expr {min($y, $ty - $half - 8)}]
    set high [expr {max($y, $ty + $half + 8)}]
    rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    rect via1 [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]
    lappend trackx($track) $x
}

load $top

# generate the devices
# An empty spec leaves its half of the column bare, as for an NMOS with no PMOS partner.
set column 0
set ptop -100000
set pbottom 100000
set ntop -100000
set nbottom 100000
set slots {}
foreach {slot pspec nspec} $columns {
    lappend slots $slot
    set side [expr {$slot > 0 ? 1 : -1}]
    set pdevice($slot) {}
    set ndevice($slot) {}
    if {[llength $pspec]} {
        set pdevice($slot) [device {*}[lrange $pspec 0 2] $side]
        set column [expr {max($column, [dict get $pdevice($slot) width])}]
        set ptop [expr {max($ptop, [dict get $pdevice($slot) top])}]
        set pbottom [expr {min($pbottom, [dict get $pdevice($slot) bottom])}]
    }
    if {[llength $nspec]} {
        set ndevice($slot) [device {*}[lrange $nspec 0 2] $side]
        set column [expr {max($column, [dict get $ndevice($slot) width])}]
        set ntop [expr {max($ntop, [dict get $ndevice($slot) top])}]
        set nbottom [expr {min($nbottom, [dict get $ndevice($slot) bottom])}]
    }
}
set column [expr {$column + 20}]

# stack the track rows
set y [expr {$ptop + 60 + $half}]
foreach track $above {
    set tracky($track) $y
    incr y $pitch
}
set y [expr {$pbottom - 60 - $half}]
foreach track $middle {
    set tracky($track) $y
    incr y -$pitch
}
set yn [expr {$y + $pitch - $half - 60 - $ntop}]
set y [expr {$yn + $nbottom - 60 - $half}]
foreach track $below {
    set tracky($track) $y
    incr y -$pitch
}

# cover the PMOS row with one well
set pleft [expr {round(([lindex $slots 0] - 0.5) * $column)}]
set pright [expr {round(([lindex $slots end] + 0.5) * $column)}]
rect nwell $pleft $pbottom $pright $ptop

# place and wire each column
foreach {slot pspec nspec} $columns {
    set x [expr {round($slot * $column)}]
    foreach {device y spec prefix} [list $pdevice($slot) 0 $pspec p $ndevice($slot) $yn $nspec n] {
        if {![llength $spec]} {
            continue
        }
        box values 0 0 0 0
        getcell [dict get $device cell] child 0 0 parent $x $y
        set mid [expr {$y + [dict get $device middle]}]
        strap [lindex $spec 3] [expr {$x + [dict get $device left]}] $mid
        strap [lindex $spec 4] [expr {$x + [dict get $device right]}] $mid
        strap $prefix[lindex $spec 5] $x [expr {$y + [dict get $device gate]}]
        strap [expr {$prefix eq "p" ? "vdd" : "vss"}] [expr {$x + [dict get $device ring]}] $mid
    }
}

# join gate nets at the sides
set next(-1) [expr {$pleft - 80}]
set next(1) [expr {$pright + 80}]
foreach {side from to} $risers {
    set x $next($side)
    strap $from $x $tracky($to)
    strap $to $x $tracky($from)
    set next($side) [expr {$x + $side * $pitch}]
}

# draw the met2 tracks
foreach track [array names tracky] {
    set used [lsort -integer $trackx($track)]
    set y $tracky($track)
    rect metal2 [expr {[lindex $used 0] - $half - 20}] [expr {$y - $half}] \
        [expr {[lindex $used end] + $half + 20}] [expr {$y + $half}]
}

# label the ports in the schematic's order
set index 1
foreach {name track} $ports {
    set x [lindex [lsort -integer $trackx($track)] 0]
    set y $tracky($track)
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c metal2
    port make $index
    incr index
}

# write the GDS
gds write build/layout/$top.gds
quit -noprompt
