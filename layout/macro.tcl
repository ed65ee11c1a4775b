# Procedures shared by the macro scripts, which place drawn blocks, bring their pins to the
# macro's edges and write its abstract. Each script sets out (its build folder), calls
# macro::start, and sets origin(CELL) for each block and pins (name to class and use) before
# it calls the others.

namespace eval macro {}

# The macro's own folder under out, with its blocks read from their GDS. Their generated
# devices are named by a hash of their parameters, so a device cell that two blocks hold is
# the same and is read once.
proc macro::start {cell blocks} {
    file mkdir [file join $::out $cell]
    cd [file join $::out $cell]
    gds noduplicates true
    foreach block $blocks {
        gds read ../$block.gds
    }
    set ::top_cell $cell
}

# Port labels of a block, name to centre in its own coordinates, from the .mag file its
# script left in its folder; the last label of a net that has several
proc macro::labels {cell} {
    set found [dict create]
    dict for {net centres} [draw::labels [file join $::out $cell $cell.mag]] {
        dict set found $net [lindex $centres end]
    }
    return $found
}

proc macro::label_at {cell net} {
    set found [labels $cell]
    if {![dict exists $found $net]} {
        error "$cell has no label $net"
    }
    dict get $found $net
}

# Bounding box of a block in microns
proc macro::bbox {cell} {
    load $cell
    select top cell
    units microns
    set box [box values]
    units internal
    select clear
    return $box
}

# A block with its own origin at x y. getcell puts the lower left corner of the block's
# bounding box at the box, so the box goes to the origin plus that corner.
proc macro::place {cell name x y} {
    lassign [bbox $cell] left bottom
    load $::top_cell
    set x [expr {$x + $left}]
    set y [expr {$y + $bottom}]
    box values [draw::um $x] [draw::um $y] [draw::um $x] [draw::um $y]
    getcell $cell
    identify $name
    select clear
}

# Where a block's label lands in the macro
proc macro::at {cell net} {
    lassign [label_at $cell $net] x y
    lassign $::origin($cell) x0 y0
    list [expr {$x0 + $x}] [expr {$y0 + $y}]
}

# Port on a drawn metal rectangle, with its class and use from the pin table. The label
# covers the whole rectangle, so the LEF pin does too.
proc macro::pin_rect {net layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    box values [draw::um [expr {min($x1, $x2)}]] [draw::um [expr {min($y1, $y2)}]] \
        [draw::um [expr {max($x1, $x2)}]] [draw::um [expr {max($y1, $y2)}]]
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
    lassign [dict get $::pins $net] class use
    port class $class
    port use $use
}

# Port on a 2 um square centred at x y
proc macro::pin {net layer x y} {
    pin_rect $net $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Abstract: pins on their metal, the rest obstructed. Magic obstructs only the layers the
# macro draws, so a metal5 obstruction is added between the two rails (x1 to x2) to keep an
# integrator's wires off x and the Cm1 top plates. It stands 4 um back from each rail,
# because pdngen stops a metal5 strap about 3.6 um short of an obstruction, and a strap
# that ends on the rail's edge gets no via.
# Stops when anything drawn in the top cell or its children lies past the outline that the
# abstract will give as the macro's size, since an integrator's flow sees nothing past it
proc macro::check_outline {x1 y1 x2 y2} {
    select top cell
    units microns
    lassign [box values] bx1 by1 bx2 by2
    units internal
    select clear
    set tolerance 0.001
    foreach {drawn limit side} [list $bx1 $x1 left $by1 $y1 bottom] {
        if {$drawn < $limit - $tolerance} {
            error [format "drawn to %.3f um on the %s, past the outline at %.3f um" $drawn $side $limit]
        }
    }
    foreach {drawn limit side} [list $bx2 $x2 right $by2 $y2 top] {
        if {$drawn > $limit + $tolerance} {
            error [format "drawn to %.3f um on the %s, past the outline at %.3f um" $drawn $side $limit]
        }
    }
}

# The outline, which the abstract takes for its size and past which nothing may be drawn,
# then the macro's GDS and its abstract: pins on their metal, the rest obstructed, and
# metal5 obstructed between the two edge rails, each rail wide
proc macro::finish {left bottom right top rail} {
    check_outline $left $bottom $right $top
    box values [draw::um $left] [draw::um $bottom] [draw::um $right] [draw::um $top]
    property FIXED_BBOX [box values]

    select top cell
    save $::top_cell
    writeall force
    gds write ../$::top_cell.gds

    write_lef $::top_cell [expr {$left + $rail}] $bottom [expr {$right - $rail}] $top
}

proc macro::write_lef {cell x1 y1 x2 y2} {
    set setback 4.0
    lef write ../$cell -hide
    set path [file join $::out $cell.lef]
    set file [open $path]
    set lef [read $file]
    close $file
    set met5 [format "      LAYER met5 ;\n        RECT %.3f %.3f %.3f %.3f ;\n" \
        [expr {$x1 + $setback}] $y1 [expr {$x2 - $setback}] $y2]
    set end "  END\nEND $cell"
    set at [string last $end $lef]
    if {$at < 0 || [string first "  OBS\n" $lef] < 0} {
        error "$path has no OBS section to extend"
    }
    set lef [string replace $lef $at [expr {$at + [string length $end] - 1}] "$met5$end"]
    set file [open $path w]
    puts -nonewline $file $lef
    close $file
}
