# Hodra layout helpers in microns

proc um {value} {
    return [format %.3fum $value]
}

# paint one rectangle given by any two opposite corners
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# find one layer's bounds in the loaded cell, in um
proc extent {layer} {
    select top cell
    select area $layer
    set bounds [select bbox]
    select clear
    return [lmap value $bounds {expr {$value * 0.005}}]
}

# drop a met1 strap from a terminal to a met2 track at tracky, with its via
# Straps and vias are 0.26 um wide, and each strap runs 0.04 um past its via so that met1 keeps
# its 0.085 um end enclosure.
proc strap {track x y} {
    global tracky trackx
    set ty $tracky($track)
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $ty - 0.17)}] [expr {$x + 0.13}] [expr {max($y, $ty + 0.17)}]
    via1 $x $ty
    lappend trackx($track) $x
}
