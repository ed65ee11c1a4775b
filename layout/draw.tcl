# Drawing primitives shared by the layout scripts, in microns on the 5 nm grid

namespace eval draw {}

proc draw::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Empty a cell, or make it. Instances go one by one, because select area leaves them in
# place and gencell would then edit them instead of making new ones.
proc draw::fresh {cell} {
    load $cell
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        delete
    }
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    select clear
    box values 0um 0um 0um 0um
}

# Wires centred on their track, 1 um wide unless given
proc draw::hwire {layer x1 x2 y {width 1.0}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 {width 1.0}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Metal3 to metal4 on a square of the given size
proc draw::via3 {x y {size 1.0}} {
    set half [expr {$size / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set inner [expr {$half - 0.1}]
    rect via3 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
}

# Port label on a square of metal centred at x y, 2 um a side
proc draw::pin {net layer x y} {
    rect $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    box values [um [expr {$x - 1.0}]] [um [expr {$y - 1.0}]] [um [expr {$x + 1.0}]] [um [expr {$y + 1.0}]]
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}
