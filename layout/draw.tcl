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
