# pg_fd_core: the fully differential core, written to build/layout/pg_fd_core.gds
# Run from the project's root after pg_bias.tcl: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pg_fd_core.tcl

# Drawn in a folder of its own, as pg_core is
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout pg_fd_core]
file mkdir $out
cd $out

source [file join $root layout draw.tcl]
foreach region {network input drive fd_input cmfb} {
    source [file join $root layout $region.tcl]
}

namespace eval fd {}

interp alias {} fd::um {} draw::um
interp alias {} fd::hwire {} draw::hwire
interp alias {} fd::vwire {} draw::vwire
interp alias {} fd::via3 {} draw::via3

# The two halves are mirror images about the pair's centre line, x = 0: side p (network A,
# stage 2, output stage and Miller array of outp) on the right, side n on the left. A wire
# of a half is written once in u, the distance from the centre line, and sign (+1 on side
# p, -1 on side n) puts it on its side.
proc fd::x {sign u} {
    return [expr {$sign * $u}]
}

proc fd::h {sign layer u1 u2 y {width 1.0}} {
    hwire $layer [x $sign $u1] [x $sign $u2] $y $width
}

proc fd::v {sign layer u y1 y2 {width 1.0}} {
    vwire $layer [x $sign $u] $y1 $y2 $width
}

proc fd::via {sign u y {size 1.0}} {
    via3 [x $sign $u] $y $size
}

# Metal3 from u1 y1 up or down to a metal4 run at y, across to u2, and metal3 on to u2 y2
proc fd::bridge {sign u1 y1 u2 y2 y} {
    v $sign metal3 $u1 $y1 $y
    via $sign $u1 $y
    h $sign metal4 $u1 $u2 $y
    via $sign $u2 $y
    v $sign metal3 $u2 $y $y2
}

# A region with its lower left corner at x y, turned left to right when mirrored
proc fd::place {cell name x y mirrored} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$mirrored} {
        sideways
    }
    select clear
}

# A region of one half whose inner edge is u from the centre line: as drawn on side p and
# turned on side n, or the other way round when turned is 1
proc fd::place_half {cell name sign u width y {turned 0}} {
    if {$sign > 0} {
        place $cell $name $u $y $turned
    } else {
        place $cell $name [expr {-$u - $width}] $y [expr {!$turned}]
    }
}

# Port label on a metal square centred at x y
proc fd::pin {net layer x y} {
    draw::pin $net $layer $x $y
}

# Metal3 strap from a pad to a metal4 rail
proc fd::strap {x y rail {width 3.0}} {
    vwire metal3 $x $y $rail $width
    via3 $x $rail [expr {$width < 3.6 ? $width : 3.6}]
}

# Pads of a centred region in the core, from the dict its draw procedure returns (the pins
# under a key of their own, or beside width and height): a centre, or a list of centres for
# a net with several pads
proc fd::points {region left bottom net} {
    if {[dict exists $region pins]} {
        set region [dict get $region pins]
    }
    set value [dict get $region $net]
    if {[string is double -strict [lindex $value 0]]} {
        set value [list $value]
    }
    lmap point $value {
        lassign $point x y
        list [expr {$left + $x}] [expr {$bottom + $y}]
    }
}

# Draw the regions, each into its own cell
draw_pg_network
draw_pg_second
set drive [draw_pg_output]
set miller_region [draw_pg_miller]
set input [draw_pg_fd_input]
set cmfb [draw_pg_cmfb]

# pg_bias's pins, which the macro sets on the bias lines' pins here
set bias_labels [draw::labels [file join $root build layout pg_bias pg_bias.mag]]
proc bias_pin {net} {
    lindex [dict get $::bias_labels $net] 0
}

draw::fresh pg_fd_core

# Floorplan, y up from the networks' bottom edge. The input stage straddles the centre line
# with xp and xn level with the networks' x, and each network turns its x and vcm to the
# pair. Over the networks runs a band: the vdd rail on the networks' top pads, eight metal4
# tracks (the fb lines, the bias lines and the codes, each shared by both halves), and the
# vss rail on the drive rows' bottom pads. fbp and fbn each run between two tracks of static
# lines, so that both see the same neighbours. Stage 2 and the output stage of each side stand
# on the band, the second vdd rail runs on the output stages' top pads, and each Miller
# array sits over its output stage with its out pad over the output's. pg_cmfb sits over
# the input stage between the two drive rows, and the macro sets pg_bias between the two
# Miller arrays, turned upside down so that its pins face down onto the bias lines' pins.
set network_width 120.5
set second_width 13.5
set miller_width 93.08
set bias_half [expr {188.5 / 2.0}]
set input_width [dict get $input width]
set input_left [expr {-$input_width / 2.0}]
lassign [lindex [fd::points $input 0.0 0.0 xp] 0] - x_local
set input_y [expr {38.5 - $x_local}]
set cmfb_width [dict get $cmfb width]
set cmfb_left [expr {-$cmfb_width / 2.0}]
set drive_width [dict get $drive width]
set drive_height [dict get $drive height]
set drive_out [dict get $drive out]

# The Miller arrays must clear pg_bias by 3 um, room for its vss riser; otherwise the drive
# rows stand 3 um off the input stage
set miller_offset [expr {$second_width + 6.0 + $drive_out - [dict get $miller_region out]}]
set inner [expr {max($input_width / 2.0 + 3.0, $bias_half + 3.0 - $miller_offset)}]
set output_u [expr {$inner + $second_width + 6.0}]
set miller_u [expr {$inner + $miller_offset}]

set vdd_low 74.0
set track_pitch 1.6
set tracks {code1 fbp code0 fbn vbp vbn off on}
set track_y [dict create]
set y 77.5
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y + $track_pitch}]
}
set drive_y [expr {$y + 2.0}]
set vss_band [expr {$drive_y + 1.5}]
set second_y [expr {$drive_y + 7.0}]
set vdd_high [expr {$drive_y + $drive_height - 1.5}]
set o1_run [expr {$vdd_high + 5.0}]
set gn_run [expr {$vdd_high + 7.0}]
set miller_y [expr {$vdd_high + 10.0}]
set cmfb_y [expr {$vss_band + 4.0}]

fd::place pg_fd_input xinput $input_left $input_y 0
fd::place pg_cmfb xcmfb $cmfb_left $cmfb_y 0
foreach {sign side} {1 p -1 n} {
    fd::place_half pg_network xnetwork_$side $sign $inner $network_width 0.0 1
    fd::place_half pg_second xsecond_$side $sign $inner $second_width $second_y
    fd::place_half pg_output xoutput_$side $sign $output_u $drive_width $drive_y
    fd::place_half pg_miller xmiller_$side $sign $miller_u $miller_width $miller_y
}

proc input_at {net} {
    lindex [fd::points $::input $::input_left $::input_y $net] 0
}

proc cmfb_at {net} {
    lindex [fd::points $::cmfb $::cmfb_left $::cmfb_y $net] 0
}

# Core outline: three margin tracks outside each network for fb and the codes
set network_outer [expr {$inner + $network_width}]
set core_edge [expr {$network_outer + 9.5}]

# Supply rails on metal4 across the core: vss on the networks' bottom pads, vdd on their top
# pads, vss on the drive rows' bottom pads and vdd on their top
# pads. Over pg_cmfb the upper vdd rail steps up and runs across its top edge.
foreach y [list 1.0 $vdd_low $vss_band] {
    fd::hwire metal4 [expr {-$core_edge}] $core_edge $y 4.0
}
set step [expr {$inner - 5.0}]
set raised [expr {$cmfb_y + [dict get $cmfb height] + 2.5}]
foreach sign {1 -1} {
    fd::h $sign metal4 $step $core_edge $vdd_high 4.0
    fd::v $sign metal4 $step $vdd_high $raised 2.0
}
fd::hwire metal4 [expr {-$step}] $step $raised 4.0
foreach {sign side} {1 p -1 n} {
    foreach lx {20.5 60.5 98.5} {
        set x [fd::x $sign [expr {$network_outer - $lx}]]
        fd::via3 $x 74.0 3.0
        fd::via3 $x 1.0 3.0
    }
    fd::strap [fd::x $sign [expr {$inner + 3.0}]] [expr {$second_y + 1.5}] $vss_band
    fd::strap [fd::x $sign [expr {$inner + 3.0}]] [expr {$second_y + 21.5}] $vdd_high
    foreach lx [list 12.0 [dict get $drive middle] [expr {$drive_width - 6.0}]] {
        fd::via3 [fd::x $sign [expr {$output_u + $lx}]] $vdd_high 3.0
    }
    foreach lx [list 18.0 [dict get $drive middle] [expr {$drive_width - 6.0}]] {
        fd::via3 [fd::x $sign [expr {$output_u + $lx}]] $vss_band 3.0
    }
}
foreach {net rail} [list vdd $vdd_low vss 1.0] {
    foreach point [fd::points $input $input_left $input_y $net] {
        fd::strap {*}$point $rail 2.0
    }
}
# pg_cmfb's supply pads on metal4 over its metal3: every vss pad down to the band's vss rail,
# and each vdd pad with no vss pad over it up to the raised rail
set cmfb_vss [fd::points $cmfb $cmfb_left $cmfb_y vss]
foreach point $cmfb_vss {
    lassign $point x y
    fd::via3 $x $y 2.0
    fd::vwire metal4 $x $y $vss_band 2.0
}
set strapped 0
foreach point [fd::points $cmfb $cmfb_left $cmfb_y vdd] {
    lassign $point x y
    set covered 0
    foreach other $cmfb_vss {
        lassign $other vx vy
        if {abs($vx - $x) < 3.0 && $vy > $y} {
            set covered 1
        }
    }
    if {!$covered} {
        fd::via3 $x $y 2.0
        fd::vwire metal4 $x $y $raised 2.0
        incr strapped
    }
}
if {!$strapped} {
    error "no vdd pad of pg_cmfb can reach the raised rail"
}

# The two vss rails and the two vdd rails are each joined over the core on metal5, so that
# the core is whole without the macro's rails
proc fd::via4 {x y} {
    draw::rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    draw::rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    draw::rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

foreach {u y1 y2} [list 10.0 $vdd_low $raised [expr {$inner - 1.5}] 1.0 $vss_band] {
    foreach sign {1 -1} {
        set x [fd::x $sign $u]
        fd::via4 $x $y1
        fd::via4 $x $y2
        fd::vwire metal5 $x $y1 $y2 1.6
    }
}

# The band's tracks, each across the whole core; fbp and fbn go on to their ports by the
# outputs they are tied to in the macro
dict for {net y} $track_y {
    set left [expr {-$network_outer - ($net eq "fbn" ? 8.0 : 6.0)}]
    set right [expr {$network_outer + ($net eq "fbp" ? 8.0 : 6.0)}]
    fd::hwire metal4 $left $right $y 0.8
}

# A metal3 riser from a pad onto a band track
proc fd::to_track {x y net} {
    set track [dict get $::track_y $net]
    vwire metal3 $x $y $track
    via3 $x $track 0.8
}

foreach {sign side} {1 p -1 n} {
    # x: one straight wire from the pair's gate pad to the mux
    lassign [input_at x$side] x1 y1
    fd::hwire metal3 $x1 [fd::x $sign [expr {$inner + 1.0}]] $y1

    # o1 up from the pair's drains to stage 2, on metal4 over the bias lines' drops, and up
    # the gap to a metal4 run over the vdd rail that reaches the Cm1 top plates and the
    # output stage's clamp
    lassign [input_at o1$side] x1 y1
    set o1_y [expr {$second_y + 12.0}]
    set o1_rise [expr {$inner - 1.5}]
    fd::vwire metal3 $x1 $y1 $o1_y
    fd::via3 $x1 $o1_y
    fd::h $sign metal4 [expr {abs($x1)}] $o1_rise $o1_y
    fd::via $sign $o1_rise $o1_y
    fd::h $sign metal3 $o1_rise [expr {$inner + 1.0}] $o1_y
    fd::bridge $sign $o1_rise $o1_y [expr {$miller_u + 46.0}] [expr {$miller_y + 1.5}] $o1_run
    fd::bridge $sign [expr {$output_u + 77.7}] [expr {$drive_y + 29.39}] $o1_rise $o1_y $o1_run

    # gn from stage 2 to the output stage, and up to the top plate of Cm2
    set gn_y [expr {$second_y + 10.5}]
    set gn_rise [expr {$output_u - 3.0}]
    set miller_gn [expr {$miller_u + 7.5}]
    fd::h $sign metal3 [expr {$inner + 12.5}] [expr {$output_u + 1.0}] $gn_y
    fd::v $sign metal3 $gn_rise $gn_y $gn_run
    fd::h $sign metal3 $gn_rise $miller_gn $gn_run
    fd::v $sign metal3 $miller_gn $gn_run [expr {$miller_y + 1.5}]

    # out from the output stage up to the bottom plates
    set out_u [expr {$output_u + $drive_out}]
    fd::v $sign metal3 $out_u [expr {$drive_y + $drive_height - 1.0}] [expr {$miller_y + 1.5}]

    # Network pins to the margin tracks: the codes up next to the network, fb outermost
    set fb_net [expr {$sign > 0 ? "fbn" : "fbp"}]
    foreach {net y offset} [list code1 70.0 2.0 code0 54.0 4.0 $fb_net 19.5 6.0] {
        set u [expr {$network_outer + $offset}]
        set track [dict get $track_y $net]
        fd::h $sign metal3 [expr {$network_outer - 1.0}] $u $y
        fd::v $sign metal3 $u $y $track
        fd::via $sign $u $track 0.8
    }

    # Bias lines down from the tracks through the vss rail to the output stage's pads
    foreach {net lx} [list vbp 3.0 vbn 6.0 off [dict get $drive off] on [dict get $drive on]] {
        fd::to_track [fd::x $sign [expr {$output_u + $lx}]] [expr {$drive_y + 1.0}] $net
    }
}

# Over pg_cmfb: metal4 jogs just above the raised rail, then two metal3 levels on which the
# bias lines come in from pg_bias's pins, and pg_bias above them
set jog4 [expr {$raised + 3.5}]
set jog_low [expr {$jog4 + 1.5}]
set jog_high [expr {$jog_low + 1.5}]
set bias_bottom [expr {$jog_high + 1.5}]
set bias_pin_y [expr {$bias_bottom + 1.0}]
set bias_x [dict create]
foreach net {vbt vbn vbp off on} {
    lassign [bias_pin $net] x
    dict set bias_x $net [expr {$x - $bias_half}]
}

# Bias lines of the drive rows: each drops from its pin to its level, runs in to a column
# beside pg_cmfb and drops to its track, which serves both halves. A line that crosses
# another's drop runs below it.
set column [expr {$cmfb_width / 2.0 + 9.0}]
foreach {net level} [list vbn $jog_low vbp $jog_high off $jog_high on $jog_low] {
    set x [dict get $bias_x $net]
    set track [dict get $track_y $net]
    dict set columns $net $column
    fd::vwire metal3 $x $bias_pin_y $level
    fd::hwire metal3 $x $column $level
    fd::vwire metal3 $column $level $track
    fd::via3 $column $track 0.8
    set column [expr {$column + 2.5}]
}
if {$column - 2.5 > [lindex [input_at o1p] 0] - 1.5} {
    error "the bias lines' columns reach o1p's rise"
}

# pg_bias's lower rail, vdd, joined to the raised rail beside the step
fd::vwire metal4 [expr {$step - 2.5}] $raised [expr {$bias_bottom + 1.5}] 2.0

# off to pg_cmfb's clamp: a metal4 jog in from off's column on the low level, over the
# vbt and vbn jogs there, and down to the pin
lassign [cmfb_at off] x y
fd::hwire metal4 $x [dict get $columns off] $jog_low
fd::via3 [dict get $columns off] $jog_low
fd::via3 $x $jog_low
fd::vwire metal3 $x $jog_low $y

# vbt: down from its pin to the centre line on the low level, to pg_cmfb's pin, on over
# pg_cmfb on metal4 and down to the tail
lassign [cmfb_at vbt] x y
if {abs($x) > 0.01} {
    error "pg_cmfb's vbt pin must sit on the centre line"
}
set bias_vbt [dict get $bias_x vbt]
fd::vwire metal3 $bias_vbt $bias_pin_y $jog_low
fd::hwire metal3 $bias_vbt 0.0 $jog_low
fd::vwire metal3 0.0 $jog_low $y
fd::via3 0.0 $y
set under [expr {$cmfb_y - 1.0}]
fd::vwire metal4 0.0 $y $under
fd::via3 0.0 $under
lassign [input_at vbt] x2 y2
fd::vwire metal3 0.0 $under $y2

# cmc down from pg_cmfb through the band, across vbt on metal4 under the vdd rail, and down
# to the loads
lassign [cmfb_at cmc] x1 y1
lassign [input_at cmc] x2 y2
set cmc_jog [expr {$vdd_low - 3.5}]
fd::vwire metal3 $x1 $y1 $cmc_jog
fd::via3 $x1 $cmc_jog
fd::hwire metal4 $x1 $x2 $cmc_jog
fd::via3 $x2 $cmc_jog
fd::vwire metal3 $x2 $cmc_jog $y2

# fbp and fbn down from pg_cmfb's sides to their tracks
foreach net {fbp fbn} {
    lassign [cmfb_at $net] x y
    fd::vwire metal3 $x $y [dict get $track_y $net]
    fd::via3 $x [dict get $track_y $net] 0.8
}

# vcm: the networks' pins joined on metal4 under the input stage's pair, onto the input
# stage's own vcm riser, and up the gap on side n to pg_cmfb's pin
set vcm_y 19.5
set vcm_gap [expr {$inner - 1.5}]
foreach sign {1 -1} {
    fd::h $sign metal3 [expr {$inner + 1.0}] $vcm_gap $vcm_y
    fd::via $sign $vcm_gap $vcm_y
}
fd::hwire metal4 [expr {-$vcm_gap}] $vcm_gap $vcm_y
lassign [input_at vcm] x y
fd::via3 $x $vcm_y
set vcm_rise [expr {-($inner - 5.5)}]
set vcm_switch [expr {$vdd_low - 4.0}]
fd::vwire metal4 $vcm_rise $vcm_y $vcm_switch
fd::via3 $vcm_rise $vcm_switch
fd::vwire metal3 $vcm_rise $vcm_switch $jog4
fd::via3 $vcm_rise $jog4
lassign [cmfb_at vcm] x y
fd::hwire metal4 $vcm_rise $x $jog4
fd::via3 $x $jog4
fd::vwire metal3 $x $jog4 $y

# Ports of pg_fd_core, on top-cell metal over the pads and wires
foreach {sign side} {1 p -1 n} {
    fd::pin in$side metal3 [fd::x $sign [expr {$network_outer - 1.0}]] 36.5
    fd::pin out$side metal3 [fd::x $sign [expr {$output_u + $drive_out}]] [expr {$drive_y + 20.0}]
}
foreach {net x} [list fbp [expr {$network_outer + 8.0}] fbn [expr {-$network_outer - 8.0}] \
        code0 [expr {-$network_outer - 6.0}] code1 [expr {-$network_outer - 6.0}]] {
    set y [dict get $track_y $net]
    box values [fd::um [expr {$x - 0.4}]] [fd::um [expr {$y - 0.4}]] \
        [fd::um [expr {$x + 0.4}]] [fd::um [expr {$y + 0.4}]]
    label $net FreeSans 0.1 0 0 0 c metal4
    port make
}
lassign [input_at vcm] x y
fd::pin vcm metal3 $x $y
foreach net {vbt vbn vbp off on} {
    fd::pin $net metal3 [dict get $bias_x $net] $bias_pin_y
}
# Supplies at the rails' ends, vss on the left and vdd on the right, where the macro joins
# them to its own rails
foreach {net x y} [list vss [expr {-$core_edge + 1.0}] 1.0 vss [expr {-$core_edge + 1.0}] $vss_band \
        vdd [expr {$core_edge - 1.0}] $vdd_low vdd [expr {$core_edge - 1.0}] $vdd_high] {
    box values [fd::um [expr {$x - 1.0}]] [fd::um [expr {$y - 1.0}]] \
        [fd::um [expr {$x + 1.0}]] [fd::um [expr {$y + 1.0}]]
    label $net FreeSans 0.1 0 0 0 c metal4
    port make
}

# Labelled inner nets, for probes
foreach {net x y} [list xp [expr {$inner + 1.0}] 38.5 xn [expr {-$inner - 1.0}] 38.5 \
        cmc [lindex [cmfb_at cmc] 0] [expr {$cmfb_y - 2.0}]] {
    box values [fd::um $x] [fd::um $y] [fd::um $x] [fd::um $y]
    label $net FreeSans 0.1 0 0 0 c metal3
}
foreach {sign side} {1 p -1 n} {
    foreach {net u y} [list o1 [expr {$inner - 1.5}] [expr {$second_y + 14.0}] \
            gn [expr {$output_u - 3.0}] [expr {$second_y + 14.0}]] {
        set x [fd::x $sign $u]
        box values [fd::um $x] [fd::um $y] [fd::um $x] [fd::um $y]
        label $net$side FreeSans 0.1 0 0 0 c metal3
    }
}

select top cell
save pg_fd_core
writeall force
gds write ../pg_fd_core.gds
quit -noprompt
