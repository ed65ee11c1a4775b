# pinion_gain_fd: the drawn pg_fd_core and pg_bias as one macro, written to
# build/layout/pinion_gain_fd.gds and its abstract build/layout/pinion_gain_fd.lef. Run after
# pg_bias.tcl and pg_fd_core.tcl, which leave their cells in build/layout.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
source [file join $root layout draw.tcl]
source [file join $root layout macro.tcl]
macro::start pinion_gain_fd {pg_fd_core pg_bias}

# Pins in the schematic's order, with the class and use that the LEF gives them
set pins {
    vdd    {inout   power}
    vss    {inout   ground}
    vcm    {input   analog}
    inp    {input   analog}
    inn    {input   analog}
    outp   {output  analog}
    outn   {output  analog}
    code0  {input   signal}
    code1  {input   signal}
    en     {input   signal}
}

lassign [macro::bbox pg_fd_core] core_left core_bottom core_right core_top
lassign [macro::bbox pg_bias] bias_left bias_bottom bias_right bias_top
set bias_height [expr {$bias_top - $bias_bottom}]

draw::fresh pinion_gain_fd

# Floorplan, with the macro's lower left corner at 0, 0: the core between the vss rail on
# the left edge and the vdd rail on the right, vcm's pad on the bottom edge. pg_bias sits
# upside down in the core's notch between the Miller arrays, each of its pins on the core's
# pin of the same bias line; a vss strip runs over the left Miller array from pg_bias's
# upper rail to the vss rail.
set rail 4.0
set margin 1.0
set strip 3.0
set core_x [expr {$rail + $margin - $core_left}]
set core_y [expr {1.0 - $core_bottom}]
set origin(pg_fd_core) [list $core_x $core_y]
macro::place pg_fd_core xcore $core_x $core_y

# pg_bias turned upside down about its own box, so a pin at local y lands at height - y
lassign [macro::at pg_fd_core vbn] vbn_x vbn_y
lassign [macro::label_at pg_bias vbn] local_x local_y
set bias_x [expr {$vbn_x - $local_x}]
set bias_y [expr {$vbn_y - ($bias_height - $local_y)}]
macro::place pg_bias xbias $bias_x $bias_y
select cell xbias
upsidedown
select clear
foreach net {vbt vbp on off} {
    lassign [macro::at pg_fd_core $net] x y
    lassign [macro::label_at pg_bias $net] lx ly
    if {abs($bias_x + $lx - $x) > 0.01 || abs($bias_y + $bias_height - $ly - $y) > 0.01} {
        error "pg_bias's $net does not land on the core's"
    }
}

set left 0.0
set bottom 0.0
set right [expr {$core_x + $core_right + $margin + $rail}]
set top [expr {$core_y + $core_top + 1.5 + $strip + 0.5}]
set core_left [expr {$core_x + $core_left}]
set core_right [expr {$core_x + $core_right}]

# Supplies: the core's vss rails to the left rail, its vdd rails to the right one, each
# from its end label. pg_bias's lower rail is vdd, which the core's strap reaches; its
# upper rail, vss, rises in the gap beside it and crosses over the left Miller array.
set vss_rail [list $left $bottom [expr {$left + $rail}] $top]
set vdd_rail [list [expr {$right - $rail}] $bottom $right $top]
set core_labels [draw::labels [file join $out pg_fd_core pg_fd_core.mag]]
foreach point [dict get $core_labels vss] {
    lassign $point x y
    draw::rect metal4 $left [expr {$core_y + $y - 2.0}] [expr {$core_x + $x}] [expr {$core_y + $y + 2.0}]
}
foreach point [dict get $core_labels vdd] {
    lassign $point x y
    draw::rect metal4 [expr {$core_x + $x}] [expr {$core_y + $y - 2.0}] $right [expr {$core_y + $y + 2.0}]
}
set strip_y [expr {$top - 0.5 - $strip / 2.0}]
set riser [expr {$bias_x - 1.5}]
set bias_vss [expr {$bias_y + $bias_height - 1.5}]
draw::vwire metal4 $riser $bias_vss $strip_y 1.2
draw::rect metal4 $riser [expr {$bias_vss - 1.5}] $bias_x [expr {$bias_vss + 1.5}]
draw::rect metal4 $left [expr {$strip_y - $strip / 2.0}] [expr {$riser + $strip / 2.0}] \
    [expr {$strip_y + $strip / 2.0}]

# en from pg_bias's top edge straight up to the macro's top edge
lassign [macro::label_at pg_bias en] lx ly
set en_x [expr {$bias_x + $lx}]
draw::vwire metal3 $en_x [expr {$bias_y + $bias_height - $ly}] [expr {$top - 1.0}]

# Inputs: metal3 off the networks' outer edges, metal4 over the fb riser of the margin, and
# metal3 under the rail to the edge
foreach {net sign edge} [list inp 1 [expr {$right - 1.0}] inn -1 [expr {$left + 1.0}]] {
    lassign [macro::at pg_fd_core $net] x y
    set hop1 [expr {$x + $sign * 5.5}]
    set hop2 [expr {$x + $sign * 9.0}]
    draw::hwire metal3 $x $hop1 $y
    draw::via3 $hop1 $y
    draw::hwire metal4 $hop1 $hop2 $y
    draw::via3 $hop2 $y
    draw::hwire metal3 $hop2 $edge $y
}

# Outputs to the edges, each with its fb port tied to it up the margin
foreach {net fb edge} [list outp fbp [expr {$right - 1.0}] outn fbn [expr {$left + 1.0}]] {
    lassign [macro::at pg_fd_core $net] x y
    lassign [macro::at pg_fd_core $fb] fx fy
    draw::hwire metal3 $x $edge $y
    draw::via3 $fx $fy 0.8
    draw::vwire metal3 $fx $fy $y
}

# Codes along their tracks to the left edge, metal3 for the last stretch under the rail
foreach net {code0 code1} {
    lassign [macro::at pg_fd_core $net] x y
    set drop [expr {$left + $rail + 1.2}]
    draw::hwire metal4 $drop $x $y 0.8
    draw::via3 $drop $y 0.8
    draw::rect metal3 $left [expr {$y - 0.4}] [expr {$drop + 0.4}] [expr {$y + 0.4}]
}

# vcm straight down to the bottom edge
lassign [macro::at pg_fd_core vcm] vcm_x vcm_y
draw::vwire metal3 $vcm_x $vcm_y [expr {$bottom + 1.0}]

# Ports in the schematic's order
macro::pin_rect vdd metal4 {*}$vdd_rail
macro::pin_rect vss metal4 {*}$vss_rail
macro::pin vcm metal3 $vcm_x [expr {$bottom + 1.0}]
foreach {net edge} [list inp [expr {$right - 1.0}] inn [expr {$left + 1.0}]] {
    lassign [macro::at pg_fd_core $net] - y
    macro::pin $net metal3 $edge $y
}
foreach {net edge} [list outp [expr {$right - 1.0}] outn [expr {$left + 1.0}]] {
    lassign [macro::at pg_fd_core $net] - y
    macro::pin $net metal3 $edge $y
}
foreach net {code0 code1} {
    lassign [macro::at pg_fd_core $net] - y
    macro::pin_rect $net metal3 $left [expr {$y - 0.4}] [expr {$left + 2.0}] [expr {$y + 0.4}]
}
macro::pin en metal3 $en_x [expr {$top - 1.0}]

macro::finish $left $bottom $right $top $rail

quit -noprompt
