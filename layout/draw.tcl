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

# Runs that end exactly at their end points, 0.4 um wide unless given
proc draw::hrun {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vrun {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Square contact centred on a point
proc draw::via {layer x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tap ring 0.5 um wide inside the outer edge x1 y1 x2 y2, local interconnect on every side,
# and on the sides named in metal_sides (left, right, bottom, top) mcon and metal1 too, the
# metal of the bottom and top sides drawn metal_inset short of the corners. Contacts stop
# 0.6 um short of the corners so the cut arrays of two sides never meet.
proc draw::ring {kind x1 y1 x2 y2 metal_sides {metal_inset 0.0}} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    set width 0.5
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        right [list [expr {$x2 - $width}] $y1 $x2 $y2]]

    dict for {side strip} $sides {
        lassign $strip a1 b1 a2 b2
        rect $diffusion $a1 $b1 $a2 $b2
        if {$side in {bottom top}} {
            set centre [expr {($b1 + $b2) / 2.0}]
            set line [list $a1 [expr {$centre - 0.165}] $a2 [expr {$centre + 0.165}]]
            set cut [list [expr {$a1 + 0.6}] [expr {$centre - 0.085}] \
                [expr {$a2 - 0.6}] [expr {$centre + 0.085}]]
            set metal [list [expr {$a1 + $metal_inset}] [expr {$centre - 0.2}] \
                [expr {$a2 - $metal_inset}] [expr {$centre + 0.2}]]
        } else {
            set centre [expr {($a1 + $a2) / 2.0}]
            set line [list [expr {$centre - 0.165}] $b1 [expr {$centre + 0.165}] $b2]
            set cut [list [expr {$centre - 0.085}] [expr {$b1 + 0.6}] \
                [expr {$centre + 0.085}] [expr {$b2 - 0.6}]]
            set metal [list [expr {$centre - 0.2}] $b1 [expr {$centre + 0.2}] $b2]
        }
        rect locali {*}$line
        rect $contact {*}$cut
        if {$side in $metal_sides} {
            rect metal1 {*}$metal
            rect mcon {*}$cut
        }
    }
}

# Bounding box, in microns, of what is drawn on a layer inside x1 y1 x2 y2 (microns)
proc draw::layer_bbox {bounds layer} {
    set saved [units]
    units microns
    select clear
    box values {*}[lmap value $bounds {um $value}]
    select area $layer
    set found [select bbox]
    select clear
    units {*}$saved
    return $found
}

# Stripes of one parity: even (0 2 4 ...) or odd
proc draw::stripes {dev parity} {
    set result {}
    set i 0
    foreach x [dict get $dev stripes] {
        if {($i % 2 == 0) == ($parity eq "even")} {lappend result $x}
        incr i
    }
    return $result
}

# A placed device cell moved right by dx (left when negative), with the ring, gates and
# stripes recorded in its dict moved alike
proc draw::shift {dev name dx} {
    select cell $name
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    select clear
    lassign [dict get $dev ring] x1 y1 x2 y2
    dict set dev ring [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    dict set dev gates [lmap x [dict get $dev gates] {expr {$x + $dx}}]
    dict set dev stripes [lmap x [dict get $dev stripes] {expr {$x + $dx}}]
    return $dev
}

# Metal1 bar over the gate contacts
proc draw::gate_bar {dev} {
    lassign [dict get $dev gates] gx1 gx2
    set y [dict get $dev bar]
    rect metal1 [expr {$gx1 + 0.04}] [expr {$y - 0.115}] \
        [expr {$gx2 - 0.04}] [expr {$y + 0.115}]
}

# Port labels of a drawn cell, name to a list of centres in its own um, from the .mag file
# its script left behind. The file counts in 10 nm units, scaled by its magscale line when
# it has one.
proc draw::labels {path} {
    if {![file exists $path]} {
        error "no $path: draw its cell first"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text - numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    } elseif {[regexp -line {^magscale} $text]} {
        error "$path has a magscale line that this reader does not know"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "flabel"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            dict lappend found [lindex $line end] \
                [list [expr {($x1 + $x2) * $scale / 2.0}] [expr {($y1 + $y2) * $scale / 2.0}]]
        }
    }
    return $found
}
