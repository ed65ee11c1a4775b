# First stage of the fully differential opamp

source [file join [file dirname [info script]] input.tcl]

namespace eval pg_fd_input {}

foreach command {um rect via1 stripe_via strap_via strap bus pad ring device} {
    interp alias {} pg_fd_input::$command {} pg_input::$command
}

proc draw_pg_fd_input {} {
    pg_fd_input::draw
}

# Square via2 with its metals, centred on a point
proc pg_fd_input::via2 {x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    set metal [expr {$half + 0.1}]
    rect metal2 [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect metal3 [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pg_fd_input::vwire3 {x y1 y2 {width 0.6}} {
    draw::vwire metal3 $x $y1 $y2 $width
}

# Metal1 tab from a gate pad to an m2 line, with its via1
proc pg_fd_input::tab {x from line} {
    set end [expr {$line > $from ? $line + 0.2 : $line - 0.2}]
    rect metal1 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $end
    via1 [expr {$x - 0.13}] [expr {$line - 0.13}] [expr {$x + 0.13}] [expr {$line + 0.13}]
}

# Centroid of a list of points
proc pg_fd_input::centroid {points} {
    if {[llength $points] == 0} {
        error "centroid of no fingers"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set count [llength $points]
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Loads
#
# The fixed loads, the variable loads and the replica diode share one array of
# 4/2 um fingers in two rows of 41, a letter a finger from left to right:
#   P Xloadp, N Xloadn, p Xvarp, n Xvarn, D Xrdiode
#   x a dummy with every terminal on vbl, d a dummy on vdd
# Each row is its own mirror image with P and N (and p and n) exchanged, and
# the diode takes the fingers either side of the middle of both rows. Xloadp's
# fingers sum to +37 pitches from the centre line in the lower row and -37 in
# the upper, and Xvarp's, at +9 and -11 below and +2 above, to zero, so every
# centroid sits on the centre line. Xloadp has 17 fingers in each row; with
# three fingers Xvarp can't, and has two below. The o1p fingers (37) are odd
# in number, so the lower row ends on a single drain finger at each side and
# the upper row on a vdd dummy.
namespace eval pg_fd_input {
    variable loads [dict create \
        lower PNNPPNNNNpPnNPPNNNNDxDPPPPNNPpNnPPPPNNPPN \
        upper dPPPPNNPPNNPPNNNNNnDxDpPPPPPNNPPNNPPNNNNd]
    variable kinds [dict create \
        P {device Xloadp drain o1p gate vbl} \
        N {device Xloadn drain o1n gate vbl} \
        p {device Xvarp drain o1p gate cmc} \
        n {device Xvarn drain o1n gate cmc} \
        D {device Xrdiode drain vbl gate vbl} \
        x {device {} drain vbl gate vbl} \
        d {device {} drain vdd gate vdd}]
}

# Nets of a row's source and drain stripes, stripe 0 at the left. Counted from
# the middle of the row, the stripes an odd number of pitches and a half out
# are sources on vdd, and each other stripe takes the drain of its fingers.
proc pg_fd_input::stripe_nets {pattern} {
    variable kinds
    set fingers [string length $pattern]
    set nets {}
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set offset [expr {abs($stripe - $fingers / 2.0)}]
        if {abs(fmod($offset, 2.0) - 1.5) < 1e-9} {
            lappend nets vdd
            continue
        }
        set drains {}
        foreach finger [list [expr {$stripe - 1}] $stripe] {
            if {$finger >= 0 && $finger < $fingers} {
                lappend drains [dict get $kinds [string index $pattern $finger] drain]
            }
        }
        if {[llength [lsort -unique $drains]] != 1} {
            error "load stripe $stripe joins the drains $drains"
        }
        lappend nets [lindex $drains 0]
    }

    # every finger between its drain and vdd, a dummy between two of its own net
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set kind [string index $pattern $finger]
        set drain [dict get $kinds $kind drain]
        set source [expr {$kind eq "x" ? "vbl" : "vdd"}]
        set ends [lsort [lrange $nets $finger [expr {$finger + 1}]]]
        if {$ends ne [lsort [list $drain $source]]} {
            error "load finger $finger ($kind) sits between $ends"
        }
    }
    return $nets
}

# Mirror check: the finger at -u must be the one at +u with p and n exchanged
proc pg_fd_input::check_mirror {pattern} {
    set swapped [string map {P N N P p n n p} $pattern]
    if {[string reverse $swapped] ne $pattern} {
        error "load row $pattern is not its own mirror image"
    }
}

# One row of the load array, its lower left corner at x y. buses holds the m2
# spans of o1p, o1n and vdd, lines the middles of the vbl and cmc lines in the
# channel. Each finger's centre is added to the points of its device.
proc pg_fd_input::load_row {row pattern x y flip buses lines points} {
    variable kinds
    set pitch 2.29
    set fingers [string length $pattern]
    set nets [stripe_nets $pattern]
    device load_$row sky130_fd_pr__pfet_01v8_lvt $x $y $flip \
        w 4 l 2 nf $fingers guard 0 topc 0 ;# the schematic's 4/2 um unit

    # Rows meet the channel with their gate pads: diffusion and pads in this row
    if {$flip} {
        set diffusion [list [expr {$y + 0.31}] [expr {$y + 4.31}]]
        set pads [list [expr {$y + 4.515}] [expr {$y + 4.745}]]
        set edge [lindex $diffusion 1]
        set inside [expr {$y + 4.6}]
        set tab_offset 0.5
    } else {
        set diffusion [list [expr {$y + 0.5}] [expr {$y + 4.5}]]
        set pads [list [expr {$y + 0.065}] [expr {$y + 0.295}]]
        set edge [lindex $diffusion 0]
        set inside [expr {$y + 0.2}]
        set tab_offset -0.5
    }
    lassign $pads pad_low pad_high
    set centre_y [expr {([lindex $diffusion 0] + [lindex $diffusion 1]) / 2.0}]

    # sources and drains to their buses; vbl drains down to the pad row, where
    # they join the pads on either side
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set stripe_x [expr {$x + 0.325 + $stripe * $pitch}]
        set net [lindex $nets $stripe]
        if {$net eq "vbl"} {
            rect metal1 [expr {$stripe_x - 0.115}] [expr {min($edge, $pad_low) - 0.05}] \
                [expr {$stripe_x + 0.115}] [expr {max($edge, $pad_high) + 0.05}]
            rect metal1 [expr {$stripe_x - 0.2}] $pad_low [expr {$stripe_x + 0.2}] $pad_high
        } else {
            stripe_via $stripe_x {*}[dict get $buses $net]
        }
    }

    # Gates: a tab from each pad to its line, a vdd dummy's pad to its end
    # stripe, and the vbl dummy's pad only through its stripes. The rows'
    # fingers stand in the same columns, so a tab of one row running to the
    # far line would meet one of the other row: the lower row's tabs sit
    # 0.5 um out from the finger's middle, away from the centre line, and
    # the upper row's 0.5 um towards it.
    set middle [expr {($fingers - 1) / 2.0}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set kind [string index $pattern $finger]
        set finger_x [expr {$x + 0.325 + ($finger + 0.5) * $pitch}]
        set gate [dict get $kinds $kind gate]
        set side [expr {$finger < $middle ? -1 : 1}]
        if {$gate eq "vdd"} {
            if {$finger == 0} {
                set stripe_x [expr {$finger_x - 1.145}]
                set bridge [list [expr {$stripe_x - 0.115}] [expr {$finger_x - 0.75}]]
            } elseif {$finger == $fingers - 1} {
                set stripe_x [expr {$finger_x + 1.145}]
                set bridge [list [expr {$finger_x + 0.75}] [expr {$stripe_x + 0.115}]]
            } else {
                error "a vdd dummy must end its row"
            }
            rect metal1 [lindex $bridge 0] [expr {min($edge, $pad_low) - 0.05}] \
                [lindex $bridge 1] [expr {max($edge, $pad_high) + 0.05}]
        } elseif {$kind ne "x"} {
            tab [expr {$finger_x + $side * $tab_offset}] $inside [dict get $lines $gate]
        }
        set device [dict get $kinds $kind device]
        if {$device ne ""} {
            dict lappend points $device [list $finger_x $centre_y]
        }
    }

    # one-finger dummies beyond the row ends, tied to the ring's sides by m1
    set width [expr {$fingers * $pitch + 0.65}]
    set left_dummy [expr {$x - 0.23 - 2.94}]
    set right_dummy [expr {$x + $width + 0.23}]
    device load_${row}_left sky130_fd_pr__pfet_01v8_lvt $left_dummy $y $flip \
        w 4 l 2 nf 1 guard 0 topc 0 ;# dummy
    device load_${row}_right sky130_fd_pr__pfet_01v8_lvt $right_dummy $y $flip \
        w 4 l 2 nf 1 guard 0 topc 0 ;# dummy
    return [dict create points $points left_dummy $left_dummy right_dummy $right_dummy]
}

proc pg_fd_input::draw {} {
    variable loads
    draw::fresh pg_fd_input

    # Outline
    # Everything is mirrored about the pair's centre line, side p on the
    # right, except the vbt and cmc pins, vcm's wire, the diode and replica
    # fingers and the tail rows' stripes, whose odd finger counts put a
    # source where the mirror image has a drain.
    set width 121.0
    set centre [expr {$width / 2.0}]
    set top_edge 75.5

    # Tail
    # Two rows of 10/2 um fingers: 31 below (Xtaild and Xtail) and 35 above
    # (Xtaild, Xrtail and Xtail). The diode and the replica each have three
    # fingers, an end finger on its own drain stripe and two around one
    # stripe, and in rows of 33 those can't balance. With 31 and 35 the diode
    # is the first finger of the lower row (-15 pitches) and the two around
    # stripe 25 of the upper one (+7, +8), the replica the last finger of the
    # upper row (+17) and the two around its stripe 9 (-9, -8).
    set tail_bottom 4.5
    set pair_half_width 49.565
    set pair_left [expr {$centre - $pair_half_width}]
    set straps [dict create \
        tail_left [list [expr {$pair_left - 2.0}] [expr {$pair_left - 1.0}]] \
        tail_right [list [expr {2 * $centre - ($pair_left - 1.0)}] \
            [expr {2 * $centre - ($pair_left - 2.0)}]]]
    set tail [pg_input::tail $centre $tail_bottom \
        {lower {fingers 31 diode 0} upper {fingers 35 diode 25 replica {9 35}}} \
        [dict get $straps tail_left] [dict get $straps tail_right]]
    set tail_x [dict get $tail x]
    set tail_end [dict get $tail end]
    set tail_top [dict get $tail top]
    set lower_tail [dict get $tail rows lower tail]
    set lower_vss [dict get $tail rows lower vss]
    set upper_vss [dict get $tail rows upper vss]
    set rtail_bus [dict get $tail rows upper replica]
    set rtail_y [expr {([lindex $rtail_bus 0] + [lindex $rtail_bus 1]) / 2.0}]

    # Replica pair
    # Xrpair stands on the centre line between the tail and the pair, so
    # rtail comes straight up from the upper tail row and vcm from its pin;
    # vbl is a DC line and can take the long way up to the loads. rtail and
    # vbl each leave it on two metal3 wires mirrored about the centre line.
    set rpair_width [expr {11 * 0.79 + 0.29}]
    set rpair_x [expr {$centre - $rpair_width / 2.0}]
    set rpair_y [expr {$tail_top + 1.3}]
    set rpair_end [expr {$rpair_x + $rpair_width}]
    set rpair_buses [dict create \
        rtail [list [expr {$rpair_y + 0.55}] [expr {$rpair_y + 2.55}]] \
        vbl [list [expr {$rpair_y + 2.95}] [expr {$rpair_y + 4.95}]]]
    device rpair sky130_fd_pr__nfet_01v8_lvt $rpair_x $rpair_y 0 \
        w 5 l 0.5 nf 11 guard 0 topc 0 ;# 11 fingers at the pair's density
    for {set column 0} {$column <= 11} {incr column} {
        set stripe [expr {$rpair_x + 0.145 + $column * 0.79}]
        set net [expr {$column % 2 ? "vbl" : "rtail"}]
        stripe_via $stripe {*}[dict get $rpair_buses $net]
    }
    dict for {net span} $rpair_buses {
        bus [expr {$rpair_x + 0.145 - 0.16}] [expr {$rpair_end - 0.145 + 0.16}] $span
    }
    set twin_offset 2.5

    # gate bar, out to the right for vcm
    set bar [list [expr {$rpair_y - 0.6}] [expr {$rpair_y + 0.28}]]
    set bar_y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    set vcm_x [expr {$centre + 5.0}]
    rect metal1 [expr {$rpair_x + 0.31}] [lindex $bar 0] [expr {$centre + 4.5}] [lindex $bar 1]
    via1 [expr {$centre + 4.07}] [expr {$bar_y - 0.13}] [expr {$centre + 4.33}] [expr {$bar_y + 0.13}]
    rect metal2 [expr {$centre + 3.9}] [expr {$bar_y - 0.35}] [expr {$vcm_x + 0.35}] [expr {$bar_y + 0.35}]
    via2 $vcm_x $bar_y

    # rtail along the upper tail row, its replica stripes' bus
    set rtail_reach [expr {$tail_end - 0.145 - $centre + 0.16}]
    bus [expr {$centre - $rtail_reach}] [expr {$centre + $rtail_reach}] $rtail_bus
    set rpair_rtail [expr {([lindex [dict get $rpair_buses rtail] 0] \
        + [lindex [dict get $rpair_buses rtail] 1]) / 2.0}]
    set rpair_vbl [expr {([lindex [dict get $rpair_buses vbl] 0] \
        + [lindex [dict get $rpair_buses vbl] 1]) / 2.0}]
    foreach sign {-1 1} {
        set x [expr {$centre + $sign * $twin_offset}]
        via2 $x $rtail_y
        via2 $x $rpair_rtail
        vwire3 $x $rtail_y $rpair_rtail
        via2 $x $rpair_vbl
    }

    # Input pair, A = Xpairp and B = Xpairn
    set pair_bottom [expr {$rpair_y + 5.57 + 1.3}]
    set pair [pg_input::pair $pair_left $pair_bottom {A o1p B o1n} o1n o1p]
    if {abs([dict get $pair centre] - $centre) > 1e-6} {
        error "the pair's centre line is at [dict get $pair centre], not $centre"
    }
    set channel [dict get $pair channel]
    set pair_top [dict get $pair top]
    set rows [dict get $pair rows]
    set o1n_strap [dict get $pair straps o1n]
    set o1p_strap [dict get $pair straps o1p]
    set tail_left [dict get $pair straps tail_left]
    set tail_right [dict get $pair straps tail_right]
    foreach side {tail_left tail_right} {
        foreach drawn [dict get $pair straps $side] planned [dict get $straps $side] {
            if {abs($drawn - $planned) > 1e-6} {
                error "the tail's straps are not the pair's"
            }
        }
    }

    # gate tracks, xn to the left edge and xp to the right
    set tracks_end [dict get $pair tracks_end]
    bus 1.0 $tracks_end [dict get $pair tracks B]
    bus [expr {2 * $centre - $tracks_end}] [expr {2 * $centre - 1.0}] [dict get $pair tracks A]

    # vss plates down to the pad, over the tail's rings and up to the pair's
    # ring on either side of the replica pair
    set inset_left [expr {$tail_x + 0.5}]
    set inset_right [expr {$tail_end - 0.5}]
    rect metal2 $tail_x $tail_bottom $tail_end [lindex $lower_vss 1]
    rect metal2 [expr {$centre - 3.0}] 0.0 [expr {$centre + 3.0}] [expr {$tail_bottom + 0.5}]
    via1 $inset_left [expr {$tail_bottom + 0.1}] $inset_right [expr {$tail_bottom + 0.4}]
    rect metal2 $tail_x [lindex $upper_vss 0] $tail_end $tail_top
    via1 $inset_left [expr {$tail_top - 0.42}] $inset_right [expr {$tail_top - 0.08}]
    foreach {x1 x2} [list $tail_x [expr {$centre - 7.0}] [expr {$centre + 7.0}] $tail_end] {
        rect metal2 $x1 [expr {$tail_top - 0.5}] $x2 [expr {$pair_bottom + 0.5}]
        via1 [expr {$x1 + 0.5}] [expr {$pair_bottom + 0.08}] [expr {$x2 - 0.5}] \
            [expr {$pair_bottom + 0.42}]
    }

    # vbt from the gate plate up the centre line
    set vbt_line [dict get $tail vbt_line]
    set vbt_y [expr {([lindex $vbt_line 0] + [lindex $vbt_line 1]) / 2.0}]
    bus [expr {$centre - 1.6}] [expr {$centre + 1.6}] $vbt_line
    foreach sign {-1 1} {
        via1 [expr {$centre + $sign * 1.0 - 0.3}] [expr {[lindex $vbt_line 0] + 0.05}] \
            [expr {$centre + $sign * 1.0 + 0.3}] [expr {[lindex $vbt_line 1] - 0.05}]
    }
    via2 $centre $vbt_y
    vwire3 $centre $vbt_y [expr {$top_edge - 1.0}] 0.8

    # Loads
    # Two rows of 41 in their own n-well, the lower one upside down, with the
    # gate lines vbl and cmc on m2 in the channel between them.
    set well_bottom [expr {$pair_top + 1.5}]
    set load_width [expr {41 * 2.29 + 0.65}]
    set load_x [expr {$centre - $load_width / 2.0}]
    set lower_y [expr {$well_bottom + 1.5}]
    set upper_y [expr {$lower_y + 4.81 + 2.2}]
    set well_top [expr {$upper_y + 4.81 + 1.5}]
    set well_left [expr {$load_x - 0.23 - 2.94 - 1.5}]
    set well_right [expr {2 * $centre - $well_left}]
    set lines [dict create vbl [expr {$lower_y + 5.395}] cmc [expr {$lower_y + 6.375}]]
    set load_buses [dict create \
        lower [dict create o1p [list [expr {$lower_y + 3.2}] [expr {$lower_y + 4.2}]] \
            o1n [list [expr {$lower_y + 1.8}] [expr {$lower_y + 2.8}]] \
            vdd [list [expr {$lower_y + 0.4}] [expr {$lower_y + 1.4}]]] \
        upper [dict create o1n [list [expr {$upper_y + 0.6}] [expr {$upper_y + 1.6}]] \
            o1p [list [expr {$upper_y + 2.0}] [expr {$upper_y + 3.0}]] \
            vdd [list [expr {$upper_y + 3.4}] [expr {$upper_y + 4.4}]]]]

    rect nwell [expr {$well_left - 0.18}] [expr {$well_bottom - 0.18}] \
        [expr {$well_right + 0.18}] [expr {$well_top + 0.18}]
    ring n $well_left $well_bottom $well_right $well_top {left right bottom top}

    set points [dict create]
    foreach {row y flip} [list lower $lower_y 1 upper $upper_y 0] {
        set pattern [dict get $loads $row]
        check_mirror $pattern
        set buses [dict get $load_buses $row]
        set drawn [load_row $row $pattern $load_x $y $flip $buses $lines $points]
        set points [dict get $drawn points]

        # dummies' plates to the ring
        set top [expr {$y + 4.81}]
        rect metal1 [expr {$well_left + 0.05}] $y [expr {[dict get $drawn left_dummy] + 2.76}] $top
        rect metal1 [expr {[dict get $drawn right_dummy] + 0.18}] $y [expr {$well_right - 0.05}] $top

        # drain buses out to the straps, vdd onto the ring's sides
        set nets [stripe_nets $pattern]
        set o1p_first [lsearch $nets o1p]
        set o1n_last [lsearch -all $nets o1n]
        set o1n_last [lindex $o1n_last end]
        set stripe_x [expr {$load_x + 0.325}]
        bus [expr {$stripe_x + $o1p_first * 2.29 - 0.3}] [lindex $o1p_strap 1] [dict get $buses o1p]
        strap_via $o1p_strap {*}[dict get $buses o1p]
        bus [lindex $o1n_strap 0] [expr {$stripe_x + $o1n_last * 2.29 + 0.3}] [dict get $buses o1n]
        strap_via $o1n_strap {*}[dict get $buses o1n]
        bus [expr {$well_left + 0.05}] [expr {$well_right - 0.05}] [dict get $buses vdd]
        foreach side [list [expr {$well_left + 0.25}] [expr {$well_right - 0.25}]] {
            via1 [expr {$side - 0.13}] [expr {[lindex [dict get $buses vdd] 0] + 0.05}] \
                [expr {$side + 0.13}] [expr {[lindex [dict get $buses vdd] 1] - 0.05}]
        }
    }

    # gate lines, cmc only as far out as the var fingers' tabs
    set vbl_reach [expr {$load_width / 2.0 - 0.5}]
    set cmc_reach 0.0
    foreach device {Xvarp Xvarn} {
        foreach point [dict get $points $device] {
            set cmc_reach [expr {max($cmc_reach, abs([lindex $point 0] - $centre) + 1.0)}]
        }
    }
    foreach {net reach} [list vbl $vbl_reach cmc $cmc_reach] {
        set line [dict get $lines $net]
        bus [expr {$centre - $reach}] [expr {$centre + $reach}] \
            [list [expr {$line - 0.3}] [expr {$line + 0.3}]]
    }

    # vbl up from the replica pair to its line
    foreach sign {-1 1} {
        set x [expr {$centre + $sign * $twin_offset}]
        vwire3 $x $rpair_vbl [dict get $lines vbl]
        via2 $x [dict get $lines vbl]
    }

    # Straps
    set lower_buses [dict get $rows lower buses]
    set upper_buses [dict get $rows upper buses]
    set tail_span [list [lindex $lower_tail 0] [lindex [dict get $upper_buses tail] 1]]
    strap $tail_left {*}$tail_span
    strap $tail_right {*}$tail_span
    strap $o1n_strap [lindex [dict get $lower_buses o1n] 0] $top_edge
    strap $o1p_strap [lindex [dict get $lower_buses o1p] 0] $top_edge

    # vdd columns from the upper row's bus over the ring to the pads
    set vdd_offset 25.0
    foreach sign {-1 1} {
        set x [expr {$centre + $sign * $vdd_offset}]
        rect metal2 [expr {$x - 3.0}] [lindex [dict get $load_buses upper vdd] 0] \
            [expr {$x + 3.0}] $top_edge
        via1 [expr {$x - 2.7}] [expr {$well_top - 0.38}] [expr {$x + 2.7}] [expr {$well_top - 0.12}]
    }

    # Pins, centred on the 0.5 um grid
    set gate_pin [expr {round(($channel + 1.3) * 2.0) / 2.0}]
    set top_pin [expr {$top_edge - 1.0}]
    set o1n_pin [expr {round(([lindex $o1n_strap 0] + 0.5) * 2.0) / 2.0}]
    set cmc_x [expr {$centre - 4.0}]
    set pins [dict create \
        xn [list 1.0 $gate_pin] \
        xp [list [expr {$width - 1.0}] $gate_pin] \
        o1n [list $o1n_pin $top_pin] \
        o1p [list [expr {$width - $o1n_pin}] $top_pin] \
        cmc [list $cmc_x $top_pin] \
        vbt [list $centre $top_pin] \
        vcm [list $vcm_x 1.0] \
        vss [list $centre 2.0] \
        vdd [list [list [expr {$centre - $vdd_offset}] [expr {$top_edge - 2.0}]] \
            [list [expr {$centre + $vdd_offset}] [expr {$top_edge - 2.0}]]]]
    foreach net {xn xp o1n o1p cmc vbt vcm} {
        pad $net {*}[dict get $pins $net] 2.0 2.0
    }
    pad vss {*}[dict get $pins vss] 6.0 4.0
    foreach point [dict get $pins vdd] {
        pad vdd {*}$point 6.0 4.0
    }
    foreach net {o1n o1p} {
        lassign [dict get $pins $net] x y
        set strap [dict get $pair straps $net]
        strap_via $strap [expr {$y - 1.0}] [expr {$y + 1.0}]
    }

    # cmc down from its pin to its line, vcm up from its pin to the gate bar
    vwire3 $cmc_x $top_pin [dict get $lines cmc]
    via2 $cmc_x [dict get $lines cmc]
    vwire3 $vcm_x 1.0 $bar_y

    # Centroids in the region's own um
    set centroids [dict create]
    dict set centroids Xpairp [centroid [dict get $pair groups A]]
    dict set centroids Xpairn [centroid [dict get $pair groups B]]
    foreach device {Xloadp Xloadn Xvarp Xvarn Xrdiode} {
        dict set centroids $device [centroid [dict get $points $device]]
    }
    dict set centroids Xtaild [centroid [dict get $tail diode]]
    dict set centroids Xrtail [centroid [dict get $tail replica]]
    dict for {device point} $centroids {
        puts [format "centroid %s %.3f %.3f" $device {*}$point]
    }

    select clear
    save pg_fd_input
    return [dict create width $width height $top_edge pins $pins centroids $centroids]
}
