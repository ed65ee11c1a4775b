# pinion_gain: the drawn pg_core and pg_bias as one macro, written to build/layout/pinion_gain.gds
# and its abstract build/layout/pinion_gain.lef. Run after pg_core.tcl and pg_bias.tcl, which
# leave their cells in build/layout.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
source [file join $root layout draw.tcl]
source [file join $root layout macro.tcl]
macro::start pinion_gain {pg_core pg_bias}

# Pins in the schematic's order, with the class and use that the LEF gives them
set pins {
    vdd    {inout   power}
    vss    {inout   ground}
    vcm    {input   analog}
    in     {input   analog}
    out    {output  analog}
    code0  {input   signal}
    code1  {input   signal}
    en     {input   signal}
}

# Top-down order of the channel tracks. Every line rises from pg_bias to its track, runs
# across on metal3 and rises on to pg_core, so a run must stay above each line whose
# bias-side rise it passes and below each line whose core-side rise it passes.
proc macro::channel_order {lines columns} {
    set clearance 1.5
    set above [dict create]
    foreach line $lines {
        dict set above $line {}
    }
    foreach line $lines {
        lassign [dict get $columns $line] bias_x core_x
        set low [expr {min($bias_x, $core_x) - $clearance}]
        set high [expr {max($bias_x, $core_x) + $clearance}]
        foreach other $lines {
            if {$other eq $line} continue
            lassign [dict get $columns $other] other_bias other_core
            if {$other_bias > $low && $other_bias < $high} {
                dict lappend above $other $line
            }
            if {$other_core > $low && $other_core < $high} {
                dict lappend above $line $other
            }
        }
    }

    # Kahn's sort, ties in the order given
    set order {}
    while {[llength $order] < [llength $lines]} {
        set next ""
        foreach line $lines {
            if {$line in $order} continue
            set free 1
            foreach other [dict get $above $line] {
                if {$other ni $order} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set next $line
                break
            }
        }
        if {$next eq ""} {
            set stuck [lmap line $lines {
                if {$line in $order} continue
                set line
            }]
            error "the channel lines $stuck cross in every order"
        }
        lappend order $next
    }
    return $order
}

lassign [macro::bbox pg_core] core_left core_bottom core_right core_top
lassign [macro::bbox pg_bias] bias_left bias_bottom bias_right bias_top

draw::fresh pinion_gain

# Lines across the channel, from pg_bias's top edge to pg_core's bottom edge
set lines {vbp vbn vbt on off}

# Margins around the core: the supply rails at the left and right edges, fb up the left
# margin, across the top and down the right margin, vcm's drop at the bottom, and en's
# track under pg_bias.
set rail 4.0
set margin_left 9.0
set margin_right 10.0
set margin_top 6.0
set margin_bottom 5.0

# Floorplan, with the macro's lower left corner at 0, 0. pg_bias sits under pg_core across
# the channel, with its vbp pin under the core's, so vbn and vbp run straight up.
set pitch 2.5
set channel [expr {$pitch * ([llength $lines] + 1)}]
lassign [macro::label_at pg_core vbp] core_vbp
lassign [macro::label_at pg_bias vbp] bias_vbp
set core_x [expr {$margin_left - $core_left}]
set core_y [expr {$margin_bottom + $bias_top - $bias_bottom + $channel - $core_bottom}]
set origin(pg_core) [list $core_x $core_y]
set origin(pg_bias) [list [expr {$core_x + $core_vbp - $bias_vbp}] \
    [expr {$core_y + $core_bottom - $channel - $bias_top}]]
macro::place pg_core xcore {*}$origin(pg_core)
macro::place pg_bias xbias {*}$origin(pg_bias)

# Both blocks' edges in the macro
foreach side {left right} {
    set core_$side [expr {[set core_$side] + $core_x}]
    set bias_$side [expr {[set bias_$side] + [lindex $origin(pg_bias) 0]}]
}
foreach side {bottom top} {
    set core_$side [expr {[set core_$side] + $core_y}]
    set bias_$side [expr {[set bias_$side] + [lindex $origin(pg_bias) 1]}]
}

set left 0.0
set bottom 0.0
set right [expr {$core_right + $margin_right}]
set top [expr {$core_top + $margin_top}]

# The channel's metal3 lines must not cross vcm's drop to the bottom edge
lassign [macro::at pg_core vcm] vcm_x vcm_y
set columns [dict create]
foreach net $lines {
    lassign [macro::at pg_bias $net] bias_x bias_y
    lassign [macro::at pg_core $net] line_x line_y
    if {$bias_y < $bias_top - 2.0 || $line_y > $core_bottom + 2.0} {
        error "$net must be labelled at pg_bias's top edge and pg_core's bottom edge"
    }
    if {$vcm_x > min($bias_x, $line_x) - 1.5 && $vcm_x < max($bias_x, $line_x) + 1.5} {
        error "the channel line $net would cross vcm"
    }
    dict set columns $net [list $bias_x $line_x]
}
set rise $pitch
foreach net [macro::channel_order $lines $columns] {
    lassign [macro::at pg_bias $net] x1 y1
    lassign [macro::at pg_core $net] x2 y2
    set y [expr {$core_bottom - $rise}]
    draw::vwire metal3 $x1 $y1 $y
    draw::hwire metal3 $x1 $x2 $y
    draw::vwire metal3 $x2 $y $y2
    set rise [expr {$rise + $pitch}]
}

# en from pg_bias's bottom edge to the left edge on a track under pg_bias: metal4 across,
# over vcm's drop, and metal3 for the last stretch under the vss rail, like the code pins
lassign [macro::at pg_bias en] en_x en_y
if {$en_y > $bias_bottom + 2.0} {
    error "en must be labelled at pg_bias's bottom edge"
}
set en_track [expr {$bottom + 2.0}]
set drop [expr {$rail + 3.0}]
draw::vwire metal3 $en_x $en_y $en_track
draw::via3 $en_x $en_track
draw::hwire metal4 $en_x $drop $en_track
draw::via3 $drop $en_track
draw::hwire metal3 [expr {$left + 1.0}] $drop $en_track

# Supplies: a metal4 rail up the whole left edge for vss and the whole right edge for vdd,
# both left open on metal5 so that an integrator's straps can drop vias on them. Each
# block's metal4 rails are joined to them.
lassign [macro::at pg_core vdd] - core_vdd
lassign [macro::at pg_core vss] - core_vss
lassign [macro::at pg_bias vdd] - bias_vdd
lassign [macro::at pg_bias vss] - bias_vss
set vss_rail [list $left $bottom [expr {$left + $rail}] $top]
set vdd_rail [list [expr {$right - $rail}] $bottom $right $top]
draw::rect metal4 $core_right [expr {$core_vdd - 2.0}] $right [expr {$core_vdd + 2.0}]
draw::rect metal4 $bias_right [expr {$bias_vdd - 2.0}] $right [expr {$bias_vdd + 2.0}]
draw::rect metal4 $left [expr {$core_vss - 2.0}] $core_left [expr {$core_vss + 2.0}]
draw::rect metal4 $left [expr {$bias_vss - 2.0}] $bias_left [expr {$bias_vss + 2.0}]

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
draw::vwire metal3 $vcm_x $vcm_y [expr {$bottom + 1.0}]

# Signal pins on metal3 at the edges
foreach net {in code0 code1} {
    lassign [macro::at pg_core $net] x y
    draw::hwire metal3 [expr {$left + 1.0}] $x $y
}
draw::hwire metal3 $out_x [expr {$right - 1.0}] $out_y

# Ports in the schematic's order
macro::pin_rect vdd metal4 {*}$vdd_rail
macro::pin_rect vss metal4 {*}$vss_rail
macro::pin vcm metal3 $vcm_x [expr {$bottom + 1.0}]
lassign [macro::at pg_core in] - y
macro::pin in metal3 [expr {$left + 1.0}] $y
macro::pin out metal3 [expr {$right - 1.0}] $out_y
foreach net {code0 code1} {
    lassign [macro::at pg_core $net] - y
    macro::pin $net metal3 [expr {$left + 1.0}] $y
}
macro::pin en metal3 [expr {$left + 1.0}] $en_track

macro::finish $left $bottom $right $top $rail

quit -noprompt
