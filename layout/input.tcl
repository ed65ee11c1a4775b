# Input stage of the pinion-gain opamp

source [file join [file dirname [info script]] draw.tcl]

namespace eval pg_input {}

# Geometry helpers

interp alias {} pg_input::um {} draw::um
interp alias {} pg_input::rect {} draw::rect

# Via1 over a box, both metals 0.03 um past it on every side
proc pg_input::via1 {x1 y1 x2 y2} {
    set metal [list [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] \
        [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]]
    rect metal1 {*}$metal
    rect metal2 {*}$metal
    rect via1 $x1 $y1 $x2 $y2
}

# Via1 from a source or drain stripe (centre x) to an m2 bus from y1 to y2
proc pg_input::stripe_via {x y1 y2} {
    via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Via1 from a vertical m1 strap {x1 x2} to an m2 bus from y1 to y2
proc pg_input::strap_via {strap y1 y2} {
    lassign $strap x1 x2
    via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc pg_input::strap {strap y1 y2} {
    lassign $strap x1 x2
    rect metal1 $x1 $y1 $x2 $y2
}

# Horizontal m2 bus from x1 to x2, on a {low high} span
proc pg_input::bus {x1 x2 span} {
    lassign $span low high
    rect metal2 $x1 $low $x2 $high
}

# Metal3 pad with its via2 array, labelled as a port
proc pg_input::pad {net x y width height} {
    set x [expr {round($x * 2.0) / 2.0}]
    set y [expr {round($y * 2.0) / 2.0}]
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.1 0 0 0 c metal3
    port make
}

interp alias {} pg_input::ring {} draw::ring

# Generated device with its lower left corner at x y, turned upside down
# (gate contacts on top) when flip is 1
proc pg_input::device {name type x y flip args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    if {$flip} {
        select cell $name
        upsidedown
    }
    select clear
}

proc draw_pg_input {} {
    pg_input::draw
}

# Input pair
#
# Eight groups of 28 fingers (5 um, L 0.5 um) of devices A and B in two rows,
# ABBA over BAAB, with a two-finger dummy at each row end and a p+ ring whose
# lower left corner is at left bottom. drain_net names the drains of A and B.
# The drain strap of left_net stands 4 um left of the ring, that of right_net
# is its mirror image, and a tail strap stands 2 um off each side.
proc pg_input::pair {left bottom drain_net left_net right_net} {
    set pair_left $left
    set dummy_width 1.87
    set group_width 22.41
    set group_gap 0.59
    set group_step [expr {$group_width + $group_gap}]
    set dummy_left [expr {$pair_left + 1.4}]
    set group_x [expr {$dummy_left + $dummy_width + $group_gap}]
    set groups_end [expr {$group_x + 3 * $group_step + $group_width}]
    set dummy_right [expr {$groups_end + $group_gap}]
    set pair_right [expr {$dummy_right + $dummy_width + 1.4}]
    set centre [expr {($pair_left + $pair_right) / 2.0}]

    # vertical m1 straps, each 1 um wide
    set left_strap [list [expr {$pair_left - 4.0}] [expr {$pair_left - 3.0}]]
    set tail_left [list [expr {$pair_left - 2.0}] [expr {$pair_left - 1.0}]]
    set tail_right [list [expr {2 * $centre - ($pair_left - 1.0)}] \
        [expr {2 * $centre - ($pair_left - 2.0)}]]
    set right_strap [list [expr {2 * $centre - ($pair_left - 3.0)}] \
        [expr {2 * $centre - ($pair_left - 4.0)}]]

    # Rows
    # The bottom row is upside down so both rows bring their gates to the
    # channel between them.
    set pair_bottom $bottom
    set row_height 5.57
    set lower_row [expr {$pair_bottom + 1.4}]
    set upper_row [expr {$lower_row + $row_height + 3.8}]
    set pair_top [expr {$upper_row + $row_height + 1.4}]
    set pitch 0.79
    set rows [dict create \
        lower [dict create y $lower_row flip 1 pattern {B A A B} \
            order [list $right_net tail $left_net]] \
        upper [dict create y $upper_row flip 0 pattern {A B B A} \
            order [list $left_net tail $right_net]]]
    set bus_offsets {{0.55 1.75} {2.15 3.35} {3.75 4.95}}
    set channel [expr {$lower_row + $row_height + 0.6}]
    set lower_track [list [expr {$channel + 0.5}] [expr {$channel + 1.1}]]
    set upper_track [list [expr {$channel + 1.5}] [expr {$channel + 2.1}]]
    set gate_track [dict create A $upper_track B $lower_track]
    set groups [dict create A {} B {}]

    ring p $pair_left $pair_bottom $pair_right $pair_top {left right bottom top}

    dict for {row settings} $rows {
        set y [dict get $settings y]
        set flip [dict get $settings flip]

        # Bus spans, counted from the channel. The drain buses swap places
        # between the rows, so each drain has one bus next to the channel
        # and one next to the ring.
        set buses [dict create]
        foreach net [dict get $settings order] offset $bus_offsets {
            lassign $offset low high
            if {$flip} {
                dict set buses $net [list [expr {$y + $row_height - $high}] \
                    [expr {$y + $row_height - $low}]]
            } else {
                dict set buses $net [list [expr {$y + $low}] [expr {$y + $high}]]
            }
        }

        # Gate bars reach 0.6 um into the channel. Stubs of the two rows sit
        # 4 um and 8 um off the group centre so that the long ones, which
        # cross the nearer track, never meet. gate_y is the middle of the
        # diffusion.
        if {$flip} {
            set bar [list [expr {$y + 5.29}] [expr {$y + $row_height + 0.6}]]
            set stub_offset 8.0
            set gate_y [expr {$y + 2.63}]
        } else {
            set bar [list [expr {$y - 0.6}] [expr {$y + 0.28}]]
            set stub_offset 4.0
            set gate_y [expr {$y + 2.94}]
        }

        set position 0
        foreach side [dict get $settings pattern] {
            set x [expr {$group_x + $position * $group_step}]
            device pair_${row}_$position sky130_fd_pr__nfet_01v8_lvt $x $y $flip \
                w 5 l 0.5 nf 28 guard 0 topc 0 ;# a quarter of A or B

            # sources to tail, drains to their own bus
            for {set column 0} {$column <= 28} {incr column} {
                set stripe [expr {$x + 0.145 + $column * $pitch}]
                if {$column % 2} {
                    set net tail
                } else {
                    set net [dict get $drain_net $side]
                }
                stripe_via $stripe {*}[dict get $buses $net]
            }

            # gate bar and two stubs to the input track
            rect metal1 [expr {$x + 0.31}] [lindex $bar 0] \
                [expr {$x + $group_width - 0.31}] [lindex $bar 1]
            lassign [dict get $gate_track $side] track_low track_high
            set group_centre [expr {$x + $group_width / 2.0}]
            foreach stub_x [list [expr {$group_centre - $stub_offset}] \
                    [expr {$group_centre + $stub_offset}]] {
                if {$flip} {
                    rect metal1 [expr {$stub_x - 0.25}] [lindex $bar 1] \
                        [expr {$stub_x + 0.25}] [expr {$track_high + 0.03}]
                } else {
                    rect metal1 [expr {$stub_x - 0.25}] [expr {$track_low - 0.03}] \
                        [expr {$stub_x + 0.25}] [lindex $bar 0]
                }
                via1 [expr {$stub_x - 0.22}] [expr {$track_low + 0.03}] \
                    [expr {$stub_x + 0.22}] [expr {$track_high - 0.03}]
            }
            dict lappend groups $side [list $group_centre $gate_y]
            incr position
        }

        # dummies tied to the ring by one m1 plate over gate, source and drain
        device dummy_${row}_left sky130_fd_pr__nfet_01v8_lvt $dummy_left $y $flip \
            w 5 l 0.5 nf 2 guard 0 topc 0 ;# dummy
        device dummy_${row}_right sky130_fd_pr__nfet_01v8_lvt $dummy_right $y $flip \
            w 5 l 0.5 nf 2 guard 0 topc 0 ;# dummy
        set top [expr {$y + $row_height}]
        rect metal1 [expr {$pair_left + 0.05}] $y [expr {$dummy_left + 1.84}] $top
        rect metal1 [expr {$dummy_right + 0.03}] $y [expr {$pair_right - 0.05}] $top

        # row buses out to the straps
        bus [lindex $tail_left 0] [lindex $tail_right 1] [dict get $buses tail]
        strap_via $tail_left {*}[dict get $buses tail]
        strap_via $tail_right {*}[dict get $buses tail]
        bus [lindex $left_strap 0] [expr {$groups_end + 0.3}] [dict get $buses $left_net]
        strap_via $left_strap {*}[dict get $buses $left_net]
        bus [expr {$group_x - 0.3}] [lindex $right_strap 1] [dict get $buses $right_net]
        strap_via $right_strap {*}[dict get $buses $right_net]
        dict set rows $row buses $buses
    }

    # where a gate track from the left edge ends, past both devices' stubs
    set tracks_end [expr {$groups_end - $group_width / 2.0 + 8.5}]

    return [dict create centre $centre right $pair_right top $pair_top \
        channel $channel tracks $gate_track tracks_end $tracks_end rows $rows \
        straps [dict create $left_net $left_strap tail_left $tail_left \
            tail_right $tail_right $right_net $right_strap] \
        groups $groups]
}

# Tail
#
# Two rows of 10/2 um fingers facing a shared gate plate, centred on centre,
# in a p+ ring from bottom up. The lower row takes its drains on the even
# stripes and the upper row on the odd ones. rows gives each row its finger
# count and the drain stripes of the diode, which join the gate plate, and of
# the replica, which get a bus of their own; every other drain is on tail.
proc pg_input::tail {centre bottom rows tail_left tail_right} {
    set tail_pitch 2.29
    set tail_height 10.57
    set tail_bottom $bottom
    set lower_y [expr {$tail_bottom + 1.5}]
    set upper_y [expr {$lower_y + $tail_height + 1.4}]
    set tail_top [expr {$upper_y + $tail_height + 1.5}]
    set vbt_line [list [expr {$lower_y + 10.45}] [expr {$upper_y + 0.13}]]
    set settings [dict create \
        lower [dict create y $lower_y flip 1 parity 0 \
            vss [list [expr {$lower_y + 0.6}] [expr {$lower_y + 4.0}]] \
            tail [list [expr {$lower_y + 4.5}] [expr {$lower_y + 10.0}]] \
            join [list [expr {$lower_y + 10.02}] [expr {$lower_y + 10.37}]]] \
        upper [dict create y $upper_y flip 0 parity 1 \
            tail [list [expr {$upper_y + 0.53}] [expr {$upper_y + 6.03}]] \
            vss [list [expr {$upper_y + 6.53}] [expr {$upper_y + 10.33}]] \
            join [list [expr {$upper_y + 0.2}] [expr {$upper_y + 0.55}]]]]

    # Row outlines; the ring and the gate plate follow the wider row
    set wide_x $centre
    set wide_end $centre
    dict for {row counts} $rows {
        set fingers [dict get $counts fingers]
        set width [expr {$fingers * $tail_pitch + 0.29}]
        set x [expr {$centre - $width / 2.0}]
        dict set settings $row x $x
        dict set settings $row end [expr {$x + $width}]
        dict set settings $row fingers $fingers
        set wide_x [expr {min($wide_x, $x)}]
        set wide_end [expr {max($wide_end, $x + $width)}]

        foreach role {diode replica} {
            set stripes {}
            if {[dict exists $counts $role]} {
                set stripes [dict get $counts $role]
            }
            dict set settings $row ${role}_stripes $stripes
        }

        # The replica's bus takes the part of the tail span next to vss
        if {[llength [dict get $settings $row replica_stripes]]} {
            lassign [dict get $settings $row tail] low high
            if {[dict get $settings $row flip]} {
                dict set settings $row replica [list $low [expr {$low + 1.0}]]
                dict set settings $row tail [list [expr {$low + 1.4}] $high]
            } else {
                dict set settings $row replica [list [expr {$high - 1.0}] $high]
                dict set settings $row tail [list $low [expr {$high - 1.4}]]
            }
        }
    }

    ring p [expr {$wide_x - 1.5}] $tail_bottom [expr {$wide_end + 1.5}] $tail_top \
        {left right bottom top}

    set found [dict create diode {} replica {}]
    dict for {row row_settings} $settings {
        dict with row_settings {}
        set gate_y [expr {$flip ? $y + 5.13 : $y + 5.44}] ;# the diffusion's middle
        device tail_$row sky130_fd_pr__nfet_01v8_lvt $x $y $flip \
            w 10 l 2 nf $fingers guard 0 topc 0 ;# the tail's own 10/2 um unit

        for {set column 0} {$column <= $fingers} {incr column} {
            set stripe [expr {$x + 0.145 + $column * $tail_pitch}]
            if {$column % 2 != $parity} {
                stripe_via $stripe {*}$vss
                continue
            }
            foreach role {diode replica} {
                if {$column in [set ${role}_stripes]} {
                    foreach finger [list [expr {$column - 1}] $column] {
                        if {$finger >= 0 && $finger < $fingers} {
                            dict lappend found $role [list \
                                [expr {$x + 0.145 + ($finger + 0.5) * $tail_pitch}] $gate_y]
                        }
                    }
                }
            }
            if {$column in $diode_stripes} {
                rect metal1 [expr {$stripe - 0.115}] [lindex $join 0] \
                    [expr {$stripe + 0.115}] [lindex $join 1]
            } elseif {$column in $replica_stripes} {
                stripe_via $stripe {*}$replica
            } else {
                stripe_via $stripe {*}$tail
            }
        }

        # tail buses out to the straps
        bus [lindex $tail_left 0] [lindex $tail_right 1] $tail
        strap_via $tail_left {*}$tail
        strap_via $tail_right {*}$tail
    }

    # gate plate, joined to the diode's drain stripes
    rect metal1 [expr {$wide_x + 0.03}] [expr {$lower_y + 10.29}] \
        [expr {$wide_end - 0.31}] [expr {$upper_y + 0.28}]

    return [dict create x $wide_x end $wide_end top $tail_top vbt_line $vbt_line \
        rows $settings diode [dict get $found diode] replica [dict get $found replica]]
}

proc pg_input::draw {} {
    draw::fresh pg_input

    # Outline
    # Everything is mirrored about the pair's centre line except the vbt
    # pad and its strap on the left, and the diode fingers in the tail.
    set right_edge 117.5
    set top_edge 60.0

    # Input pair, A = Xinn and B = Xinp
    set pair_bottom 31.04
    set pair [pair 11.0 $pair_bottom {A d1 B o1} d1 o1]
    set centre [dict get $pair centre]
    set channel [dict get $pair channel]
    set pair_top [dict get $pair top]
    set rows [dict get $pair rows]
    set d1_strap [dict get $pair straps d1]
    set o1_strap [dict get $pair straps o1]
    set tail_left [dict get $pair straps tail_left]
    set tail_right [dict get $pair straps tail_right]
    set vbt_strap {21.5 22.5}

    # input tracks to the left edge
    set tracks_end [dict get $pair tracks_end]
    bus 1.0 $tracks_end [dict get $pair tracks A]
    bus 1.0 $tracks_end [dict get $pair tracks B]

    # Tail
    # Two rows of 31 fingers, 3 of them the diode Xtaild and 59 Xtail. A
    # diode finger can share no drain stripe with Xtail, so the diode is the
    # first finger of the lower row and the pair around stripe 23 of the
    # upper row, which puts its centroid on the centre line.
    set tail_bottom 4.5
    set tail [tail $centre $tail_bottom {lower {fingers 31 diode 0} upper {fingers 31 diode 23}} \
        $tail_left $tail_right]
    set tail_x [dict get $tail x]
    set tail_end [dict get $tail end]
    set tail_top [dict get $tail top]
    set vbt_line [dict get $tail vbt_line]
    set lower_vss [dict get $tail rows lower vss]
    set lower_tail [dict get $tail rows lower tail]
    set upper_vss [dict get $tail rows upper vss]

    # vbt from the gate plate to its pad
    bus [lindex $vbt_strap 0] [expr {$tail_x + 4.0}] $vbt_line
    via1 [expr {$tail_x + 0.93}] [expr {[lindex $vbt_line 0] + 0.05}] \
        [expr {$tail_x + 3.43}] [expr {[lindex $vbt_line 1] - 0.05}]
    strap_via $vbt_strap {*}$vbt_line
    strap $vbt_strap 0.5 [lindex $vbt_line 1]
    strap_via $vbt_strap 0.5 1.5

    # vss plates down to the pad and up over both rings
    set inset_left [expr {$tail_x + 0.5}]
    set inset_right [expr {$tail_end - 0.5}]
    rect metal2 $tail_x 0.0 $tail_end [lindex $lower_vss 1]
    via1 $inset_left [expr {$tail_bottom + 0.1}] $inset_right [expr {$tail_bottom + 0.4}]
    rect metal2 $tail_x [lindex $upper_vss 0] $tail_end [expr {$pair_bottom + 0.5}]
    via1 $inset_left [expr {$tail_top - 0.42}] $inset_right [expr {$tail_top - 0.08}]
    via1 $inset_left [expr {$pair_bottom + 0.08}] $inset_right [expr {$pair_bottom + 0.42}]

    # Mirror load
    # Xld and Xlo share 22 fingers (5 um, L 1 um). Drain stripes go to Xld
    # (A) and Xlo (B) in turn, so the fingers run A BB AA .. BB AA B with the
    # gates all on d1.
    set mirror_pitch 1.29
    set mirror_width 29.03
    set mirror_x [expr {$centre - $mirror_width / 2.0}]
    set mirror_end [expr {$mirror_x + $mirror_width}]
    set well_bottom [expr {$pair_top + 1.5}]
    set mirror_y [expr {$well_bottom + 1.7}]
    set well_top [expr {$mirror_y + 5.81 + 1.5}]
    set well_left [expr {$mirror_x - 1.5}]
    set well_right [expr {$mirror_end + 1.5}]
    set d1_bus [list [expr {$mirror_y + 0.7}] [expr {$mirror_y + 1.9}]]
    set o1_bus [list [expr {$mirror_y + 2.3}] [expr {$mirror_y + 3.5}]]
    set vdd_bus [list [expr {$mirror_y + 3.9}] [expr {$mirror_y + 5.42}]]

    rect nwell [expr {$well_left - 0.18}] [expr {$well_bottom - 0.18}] \
        [expr {$well_right + 0.18}] [expr {$well_top + 0.18}]
    ring n $well_left $well_bottom $well_right $well_top {top}
    device mirror sky130_fd_pr__pfet_01v8_lvt $mirror_x $mirror_y 0 \
        w 5 l 1 nf 22 guard 0 topc 0 ;# Xld and Xlo

    # gate bar, joined to the diode's drain stripes
    set bar_low [expr {$mirror_y - 0.6}]
    set bar_high [expr {$mirror_y + 0.295}]
    rect metal1 [expr {$mirror_x + 0.21}] $bar_low [expr {$mirror_end - 0.49}] $bar_high

    for {set column 0} {$column <= 22} {incr column} {
        set stripe [expr {$mirror_x + 0.325 + $column * $mirror_pitch}]
        switch [expr {$column % 4}] {
            0 {
                stripe_via $stripe {*}$d1_bus
                rect metal1 [expr {$stripe - 0.115}] [expr {$bar_high - 0.1}] \
                    [expr {$stripe + 0.115}] [expr {$mirror_y + 0.55}]
            }
            2 {stripe_via $stripe {*}$o1_bus}
            default {stripe_via $stripe {*}$vdd_bus}
        }
    }

    # d1 and o1 out to their straps
    bus [lindex $d1_strap 0] $mirror_end $d1_bus
    strap_via $d1_strap {*}$d1_bus
    bus $mirror_x [lindex $o1_strap 1] $o1_bus
    strap_via $o1_strap {*}$o1_bus

    # vdd plate over the sources and the ring's top side
    rect metal2 $well_left [lindex $vdd_bus 0] $well_right $top_edge
    via1 [expr {$well_left + 0.8}] [expr {$well_top - 0.42}] \
        [expr {$well_right - 0.8}] [expr {$well_top - 0.08}]

    # Straps
    set lower_buses [dict get $rows lower buses]
    set upper_buses [dict get $rows upper buses]
    set tail_span [list [lindex $lower_tail 0] [lindex [dict get $upper_buses tail] 1]]
    strap $tail_left {*}$tail_span
    strap $tail_right {*}$tail_span
    strap $d1_strap [lindex [dict get $lower_buses d1] 0] [lindex $d1_bus 1]
    strap $o1_strap [lindex [dict get $lower_buses o1] 0] [lindex $o1_bus 1]

    # o1 out to the right edge
    set o1_pin [list [expr {$channel + 0.89}] [expr {$channel + 1.89}]]
    bus [lindex $o1_strap 0] $right_edge $o1_pin
    strap_via $o1_strap {*}$o1_pin

    # Pins, centred on the 0.5 um grid
    pad vdd $centre [expr {$top_edge - 2.0}] 6.0 4.0
    pad vss $centre 2.0 6.0 4.0
    pad vbt 22.0 1.0 2.0 2.0
    pad inp 1.0 [expr {$channel - 0.11}] 2.0 2.0
    pad inn 1.0 [expr {$channel + 2.89}] 2.0 2.0
    pad o1 [expr {$right_edge - 1.0}] [expr {$channel + 1.39}] 2.0 2.0

    select clear
    save pg_input
}
