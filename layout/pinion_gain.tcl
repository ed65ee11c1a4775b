# pinion_gain: the drawn pg_core and pg_bias as one macro, written to build/layout/pinion_gain.gds
# and its abstract build/layout/pinion_gain.lef. Run after pg_core.tcl and pg_bias.tcl, which
# leave their cells in build/layout.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out pinion_gain]
cd [file join $out pinion_gain]

# Both blocks from their GDS. Their generated devices are named by a hash of their
# parameters, so a device cell that both hold is the same and is read once.
gds noduplicates true
gds read ../pg_core.gds
gds read ../pg_bias.gds

source [file join $root layout draw.tcl]

namespace eval macro {}

# Centre of a port label in a block's own coordinates, from the .mag file its script left in
# its folder (10 nm units)
proc macro::label_at {cell net} {
    set path [file join $::out $cell $cell.mag]
    if {![file exists $path]} {
        error "no $path: draw $cell first"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {[regexp -line {^magscale } $text]} {
        error "$path has a magscale line, which this reader does not convert"
    }
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "flabel" && [lindex $line end] eq $net} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            return [list [expr {($x1 + $x2) / 200.0}] [expr {($y1 + $y2) / 200.0}]]
        }
    }
    error "$cell has no label $net"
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
    load pinion_gain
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

lassign [macro::bbox pg_core] core_left core_bottom core_right core_top
lassign [macro::bbox pg_bias] bias_left bias_bottom bias_right bias_top

draw::fresh pinion_gain

# Floorplan. pg_core keeps its own origin. pg_bias sits under it across a channel of three
# metal3 tracks, with its vbp pin under the core's, so vbn and vbp run straight up and only
# vbt crosses over. vbn and vbp stay on the far side of the core from out and from the fb
# wire over the top.
set channel 10.0
set origin(pg_core) {0.0 0.0}
lassign [macro::label_at pg_core vbp] core_vbp
lassign [macro::label_at pg_bias vbp] bias_vbp
set origin(pg_bias) [list [expr {$core_vbp - $bias_vbp}] \
    [expr {$core_bottom - $channel - $bias_top}]]
macro::place pg_core xcore {*}$origin(pg_core)
macro::place pg_bias xbias {*}$origin(pg_bias)
set bias_floor [expr {[lindex $origin(pg_bias) 1] + $bias_bottom}]

# Macro outline: a margin on each side for the supply joins and the fb wire
set left [expr {$core_left - 9.0}]
set right [expr {$core_right + 10.0}]
set top [expr {$core_top + 6.0}]
set bottom [expr {$bias_floor - 2.0}]

# Bias lines, each up from pg_bias to its track in the channel, across, and up to pg_core.
# The tracks rise in the order of the pins, so no line's rise crosses another's run.
set tracks {vbt 7.5 vbn 5.0 vbp 2.5}
foreach {net rise} $tracks {
    lassign [macro::at pg_bias $net] x1 y1
    lassign [macro::at pg_core $net] x2 y2
    set y [expr {$core_bottom - $rise}]
    draw::vwire metal3 $x1 $y1 $y
    draw::hwire metal3 $x1 $x2 $y
    draw::vwire metal3 $x2 $y $y2
}

# Supplies. pg_core's metal4 rails run the macro's width. vdd joins pg_bias's vdd rail down
# the right margin and vss down the left margin, each on metal4, where no other metal4 runs.
lassign [macro::at pg_core vdd] - core_vdd
lassign [macro::at pg_core vss] - core_vss
lassign [macro::at pg_bias vdd] - bias_vdd
lassign [macro::at pg_bias vss] - bias_vss
set bias_rail_left [expr {[lindex $origin(pg_bias) 0] + $bias_left}]
set bias_rail_right [expr {[lindex $origin(pg_bias) 0] + $bias_right}]
set vdd_join [expr {$right - 4.0}]
set vss_join [expr {$left + 2.0}]
draw::rect metal4 $core_right [expr {$core_vdd - 2.0}] $right [expr {$core_vdd + 2.0}]
draw::hwire metal4 $bias_rail_right $vdd_join $bias_vdd 4.0
draw::vwire metal4 $vdd_join $core_vdd $bias_vdd 4.0
draw::rect metal4 $left [expr {$core_vss - 2.0}] $core_left [expr {$core_vss + 2.0}]
draw::hwire metal4 $vss_join $bias_rail_left $bias_vss 4.0
draw::vwire metal4 $vss_join $core_vss $bias_vss 4.0

# fb to out over the top: metal3 off the core's left edge, metal4 up the left margin and
# across above the Miller arrays, down the right margin to just above the vdd rail, and on
# down in metal3 under the rail to the out pin's stub.
lassign [macro::at pg_core fb] fb_x fb_y
lassign [macro::at pg_core out] out_x out_y
set fb_rise [expr {$left + 6.0}]
set over [expr {$core_top + 3.0}]
set out_drop [expr {$right - 8.0}]
set out_cross [expr {$core_vdd + 6.0}]
draw::hwire metal3 $fb_x $fb_rise $fb_y
draw::via3 $fb_rise $fb_y
draw::vwire metal4 $fb_rise $fb_y $over
draw::hwire metal4 $fb_rise $out_drop $over
draw::vwire metal4 $out_drop $over $out_cross
draw::via3 $out_drop $out_cross
draw::vwire metal3 $out_drop $out_cross $out_y

# vcm straight down the gap between the network and the input stage to the bottom edge
lassign [macro::at pg_core vcm] vcm_x vcm_y
draw::vwire metal3 $vcm_x $vcm_y [expr {$bottom + 1.0}]

# Signal pins on metal3 at the edges
foreach net {in code0 code1} {
    lassign [macro::at pg_core $net] x y
    draw::hwire metal3 [expr {$left + 1.0}] $x $y
    draw::pin $net metal3 [expr {$left + 1.0}] $y
}
draw::hwire metal3 $out_x [expr {$right - 1.0}] $out_y
draw::pin out metal3 [expr {$right - 1.0}] $out_y
draw::pin vcm metal3 $vcm_x [expr {$bottom + 1.0}]
draw::pin vdd metal4 [expr {$right - 1.0}] $core_vdd
draw::pin vss metal4 [expr {$left + 1.0}] $core_vss

# Outline of the macro, which the abstract takes for its size
box values [draw::um $left] [draw::um $bottom] [draw::um $right] [draw::um $top]
property FIXED_BBOX [box values]

select top cell
save pinion_gain
writeall force
gds write ../pinion_gain.gds

# Abstract: pins on their metal, the rest obstructed. Magic obstructs only the layers the
# macro draws, so a metal5 obstruction over the whole macro is added to keep an integrator's
# wires off x and the Cm1 top plates.
lef write ../pinion_gain -hide
set path [file join $out pinion_gain.lef]
set file [open $path]
set lef [read $file]
close $file
set met5 [format "      LAYER met5 ;\n        RECT %.3f %.3f %.3f %.3f ;\n" $left $bottom $right $top]
set end "  END\nEND pinion_gain"
set at [string last $end $lef]
if {$at < 0 || [string first "  OBS\n" $lef] < 0} {
    error "$path has no OBS section to extend"
}
set lef [string replace $lef $at [expr {$at + [string length $end] - 1}] "$met5$end"]
set file [open $path w]
puts -nonewline $file $lef
close $file

quit -noprompt
