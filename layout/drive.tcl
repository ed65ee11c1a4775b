# Second stage, output stage and Miller capacitor arrays of the pinion-gain opamp

source [file join [file dirname [info script]] draw.tcl]

namespace eval drive {
    # Channel track pitch and rail height (um)
    variable pitch 0.8
    variable rail 3.0
}

# Geometry helpers

interp alias {} drive::um {} draw::um
interp alias {} drive::rect {} draw::rect
interp alias {} drive::fresh {} draw::fresh
interp alias {} drive::hwire {} draw::hrun
interp alias {} drive::vwire {} draw::vrun
interp alias {} drive::via {} draw::via
interp alias {} drive::gate_bar {} draw::gate_bar
interp alias {} drive::stripes {} draw::stripes
interp alias {} drive::shift {} draw::shift

# Metal3 pad with its via2 array, labelled as a port
proc drive::pad {net x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] \
        [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.1 0 0 0 c metal3
    port make
}

# Power pad standing on a metal1 rail
proc drive::power_pad {net x1 y1 x2 y2} {
    pad $net $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] \
        [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# Transistors
#
# A device is placed with its guard ring's centre line at (x, y) lower left.
# Its gates are contacted on one side only (gate is top or bottom), which
# leaves the other side free for the source comb. The returned dict holds the
# ring, the diffusion span, the gate contact row and the x of every
# source/drain stripe (stripe 0 on the left).

proc drive::fet {name type w l nf x y gate {flavour lvt}} {
    set top [expr {$gate eq "top"}]
    set suffix [expr {$flavour eq "lvt" ? "_lvt" : ""}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8$suffix $name \
        w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}]

    # FIXED_BBOX is the ring's centre line, in internal units of 5 nm
    set bounds [cellname property [instance list celldef $name] FIXED_BBOX]
    lassign $bounds fx1 fy1 fx2 fy2
    set ring [list $x $y [expr {$x + ($fx2 - $fx1) * 0.005}] \
        [expr {$y + ($fy2 - $fy1) * 0.005}]]

    # Measure the gates and the poly contact row from the drawn cell
    set channel [expr {$type eq "pfet" ? "pmos" : "nmos"}][expr {$flavour eq "lvt" ? "lvt" : ""}]
    lassign [draw::layer_bbox $ring $channel] gx1 gy1 gx2 gy2
    lassign [draw::layer_bbox $ring polycont] px1 py1 px2 py2

    # The generator steps fingers by l + 0.29 um, stripes midway between gates. Short
    # channels step wider, so for those the stripes are read from the diffusion contacts.
    set step [expr {$l + 0.29}]
    set first [expr {$gx1 - 0.145}]
    if {$l < 0.5} {
        set contact [expr {$type eq "pfet" ? "pdiffc" : "ndiffc"}]
        lassign [draw::layer_bbox $ring $contact] cx1 cy1 cx2 cy2
        set first [expr {$cx1 + 0.085}]
        set step [expr {($cx2 - $cx1 - 0.17) / $nf}]
    }
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$first + $i * $step}]
    }
    return [dict create type $type ring $ring diff [list $gy1 $gy2] \
        gates [list $gx1 $gx2] bar [expr {($py1 + $py2) / 2.0}] \
        gate $gate stripes $stripes]
}



# Gate bar up or down to a metal1 track at y on a metal2 stub
proc drive::gate_stub {dev x y} {
    set bar [dict get $dev bar]
    set out [expr {$y > $bar ? -0.25 : 0.25}]
    rect metal1 [expr {$x - 0.19}] [expr {$bar - 0.13}] [expr {$x + 0.19}] [expr {$bar + 0.13}]
    via via1 $x $bar
    vwire metal2 $x [expr {$bar + $out}] [expr {$y - $out}]
    via via1 $x $y
}

# Metal2 strap joining the stripes of one parity between y1 and y2
proc drive::strap {dev parity y1 y2 {left {}} {right {}}} {
    set xs [stripes $dev $parity]
    if {$left eq {}} {set left [expr {[lindex $xs 0] - 0.25}]}
    if {$right eq {}} {set right [expr {[lindex $xs end] + 0.25}]}
    rect metal2 $left $y1 $right $y2
    # A via1 is wider than a stripe, so the stripe widens under it
    foreach x $xs {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] \
            [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}

# Stripes of one parity run on metal1 through the ring to a rail at y.
# An mcon where each crosses the ring ties the body to the rail.
proc drive::comb {dev parity y} {
    lassign [dict get $dev diff] dy1 dy2
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    if {$y < $dy1} {
        set from $dy1
        set ringy $ry1
    } else {
        set from $dy2
        set ringy $ry2
    }
    foreach x [stripes $dev $parity] {
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
        via mcon $x $ringy 0.17
    }
}

# Local interconnect from both end stripes to the ring, so the body
# follows the outer stripes
proc drive::body_bridge {dev} {
    lassign [dict get $dev diff] dy1 dy2
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    set xs [dict get $dev stripes]
    set yc [expr {($dy1 + $dy2) / 2.0}]
    rect locali [expr {$rx1 - 0.085}] [expr {$yc - 0.3}] \
        [expr {[lindex $xs 0] + 0.085}] [expr {$yc + 0.3}]
    rect locali [expr {[lindex $xs end] - 0.085}] [expr {$yc - 0.3}] \
        [expr {$rx2 + 0.085}] [expr {$yc + 0.3}]
}

# Ring tied to a rail below it on a short metal1 stub
proc drive::ring_tie {dev y} {
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    set x [expr {($rx1 + $rx2) / 2.0}]
    via mcon $x $ry1 0.17
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$ry1 + 0.2}]
}

# Strap on the rail side of a floating device, led sideways into the gap
# at x and up that gap to a track at y
proc drive::side_strap {dev parity x y} {
    lassign [dict get $dev diff] dy1 dy2
    set y1 [expr {$dy1 + 0.2}]
    set y2 [expr {$y1 + 1.0}]
    set xs [stripes $dev $parity]
    set left [expr {min($x - 0.3, [lindex $xs 0] - 0.25)}]
    set right [expr {max($x + 0.3, [lindex $xs end] + 0.25)}]
    strap $dev $parity $y1 $y2 $left $right
    vwire metal2 $x $y1 [expr {$y + 0.25}]
    via via1 $x $y
}

proc drive::ring_top {dev} {
    return [lindex [dict get $dev ring] 3]
}

proc drive::ring_right {dev} {
    return [lindex [dict get $dev ring] 2]
}

# Snap up to the 0.5 um pad grid
proc drive::snap {value} {
    return [expr {ceil($value * 2.0 - 1e-6) / 2.0}]
}

# Drain strap on the inner stripes, one micron tall on the channel side.
# Returns the x of its stub at the right end.
proc drive::drain {dev {size 1.0}} {
    lassign [dict get $dev diff] dy1 dy2
    set xs [dict get $dev stripes]
    set right [expr {[lindex $xs end] + 0.25}]
    if {[dict get $dev gate] eq "top"} {
        set y2 [expr {$dy2 - 0.2}]
        set y1 [expr {$y2 - $size}]
    } else {
        set y1 [expr {$dy1 + 0.2}]
        set y2 [expr {$y1 + $size}]
    }
    strap $dev odd $y1 $y2 [expr {[lindex $xs 0] - 0.1}] $right
    return [expr {$right - 0.2}]
}

# Drain strap to a track on a metal2 stub
proc drive::drain_stub {dev x y} {
    lassign [dict get $dev diff] dy1 dy2
    set from [expr {[dict get $dev gate] eq "top" ? $dy2 - 0.7 : $dy1 + 0.7}]
    set out [expr {$y > $from ? 0.25 : -0.25}]
    vwire metal2 $x $from [expr {$y + $out}]
    via via1 $x $y
}

# One stripe to a track on a metal2 stub, from a via1 on the stripe near the channel side
proc drive::stripe_stub {dev x y} {
    lassign [dict get $dev diff] dy1 dy2
    set from [expr {[dict get $dev gate] eq "top" ? $dy2 - 0.4 : $dy1 + 0.4}]
    rect metal1 [expr {$x - 0.13}] [expr {$from - 0.2}] [expr {$x + 0.13}] [expr {$from + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$from - 0.13}] [expr {$x + 0.13}] [expr {$from + 0.13}]
    set out [expr {$y > $from ? 0.25 : -0.25}]
    vwire metal2 $x [expr {$from - $out}] [expr {$y + $out}]
    via via1 $x $y
}

# Where a gate stub leaves the bar
proc drive::gate_x {dev} {
    return [expr {[lindex [dict get $dev gates] 0] + 0.25}]
}

# Metal1 track through a set of stub positions
proc drive::track {xs y} {
    set xs [lsort -real $xs]
    hwire metal1 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $y
}

# Save a cell with the device cells generated for it
proc drive::finish {cell} {
    save $cell
    set children [cellname list children $cell]
    if {[llength $children] > 0} {
        writeall force {*}$children
    }
}


# Second stage

proc draw_pg_second {} {
    drive::fresh pg_second

    set rail $drive::rail
    set pitch $drive::pitch

    # Bottom row, gates up and sources down to vss
    set ring_y [expr {$rail + 0.6}]
    set nd [drive::fet xnd nfet 5 0.5 2 3.0 $ring_y top]   ;# Xnd
    set ns [drive::fet xns nfet 5 0.5 2 [expr {[drive::ring_right $nd] + 2.0}] \
        $ring_y top]                                         ;# Xns

    # Channel tracks
    set low [expr {max([drive::ring_top $nd], [drive::ring_top $ns]) + 0.6}]
    set y_gn $low
    set y_nd [expr {$low + $pitch}]
    set y_o1 [expr {$low + 2 * $pitch}]
    set high [expr {$y_o1 + 0.6}]

    # Top row, gate down and source up to vdd
    set cs [drive::fet xcs pfet 5 1 4 3.0 $high bottom]     ;# Xcs

    set width [drive::snap [expr {max([drive::ring_right $ns], [drive::ring_right $cs]) + 3.0}]]
    set height [drive::snap [expr {[drive::ring_top $cs] + 0.6 + $rail}]]

    # Rails
    drive::rect metal1 0 0 $width $rail
    drive::rect metal1 0 [expr {$height - $rail}] $width $height
    foreach dev [list $nd $ns] {
        drive::comb $dev even [expr {$rail / 2.0}]
    }
    drive::comb $cs even [expr {$height - $rail / 2.0}]

    # Gates and drain straps
    set stubs {}
    foreach dev [list $nd $ns $cs] {
        drive::gate_bar $dev
        lappend stubs [drive::drain $dev]
    }
    lassign $stubs x_nd x_ns x_cs

    # nd: drain of Xcs, diode Xnd, gate of Xns
    set x_ndg [drive::gate_x $nd]
    set x_nsg [drive::gate_x $ns]
    drive::drain_stub $nd $x_nd $y_nd
    drive::gate_stub $nd $x_ndg $y_nd
    drive::gate_stub $ns $x_nsg $y_nd
    drive::drain_stub $cs $x_cs $y_nd
    drive::track [list $x_nd $x_ndg $x_nsg $x_cs] $y_nd

    # gn: drain of Xns to the right edge
    drive::drain_stub $ns $x_ns $y_gn
    drive::track [list $x_ns [expr {$width - 1.0}]] $y_gn
    drive::via via1 [expr {$width - 1.0}] $y_gn

    # o1: left edge to the gate of Xcs
    set x_o1 [drive::gate_x $cs]
    drive::gate_stub $cs $x_o1 $y_o1
    drive::track [list 1.0 $x_o1] $y_o1
    drive::via via1 1.0 $y_o1

    # Pins
    set pad_o1 [expr {round($y_o1 * 2.0) / 2.0}]
    set pad_gn [expr {round($y_gn * 2.0) / 2.0}]
    drive::power_pad vdd 1.0 [expr {$height - $rail}] 5.0 $height
    drive::power_pad vss 1.0 0 5.0 $rail
    drive::pad o1 0 [expr {$pad_o1 - 1.0}] 2.0 [expr {$pad_o1 + 1.0}]
    drive::pad gn [expr {$width - 2.0}] [expr {$pad_gn - 1.0}] $width [expr {$pad_gn + 1.0}]

    drive::finish pg_second
}

# Output stage

proc draw_pg_output {} {
    drive::fresh pg_output

    set rail $drive::rail
    set pitch $drive::pitch
    set ring_y [expr {$rail + 0.6}]

    # Bottom row, gates up: power-down clamps, bias sink, NMOS stack, floating pair,
    # output NMOS
    set x 8.0
    set clampn [drive::fet xclampn nfet 2 0.5 2 $x $ring_y top kit] ;# XMclampgn, XMclampnb
    set x [expr {[drive::ring_right $clampn] + 2.4}]
    set x_off [expr {[drive::ring_right $clampn] + 1.2}]
    set psink [drive::fet xpsink nfet 10.5 4 4 $x $ring_y top]   ;# Xpsink
    set x [expr {[drive::ring_right $psink] + 2.0}]
    set n1 [drive::fet xn1 nfet 4 0.5 2 $x $ring_y top]          ;# Xn1
    set x [expr {[drive::ring_right $n1] + 2.4}]
    set n2 [drive::fet xn2 nfet 4 1 4 $x $ring_y top]            ;# Xn2
    set x [expr {[drive::ring_right $n2] + 2.4}]
    set p2 [drive::fet xp2 pfet 10 1 4 $x $ring_y top]           ;# Xp2
    set x [expr {[drive::ring_right $p2] + 2.2}]
    set pf [drive::fet xpf pfet 10 1 6 $x $ring_y top]           ;# Xpf
    set x [expr {[drive::ring_right $pf] + 2.4}]
    set nf [drive::fet xnf nfet 4 1 6 $x $ring_y top]            ;# Xnf
    set x [expr {[drive::ring_right $nf] + 2.0}]
    set x_on [expr {[drive::ring_right $nf] + 1.2}]
    set nout [drive::fet xnout nfet 5 0.5 23 $x $ring_y top]     ;# Xnout
    set bottom [list $clampn $psink $n1 $n2 $p2 $pf $nf $nout]

    # Channel tracks, bottom to top
    set low 0
    foreach dev $bottom {
        set low [expr {max($low, [drive::ring_top $dev] + 0.6)}]
    }
    set k 0
    foreach net {off vbn nm gn pb nb pm gp vbp on} {
        set y($net) [expr {$low + $k * $pitch}]
        incr k
    }
    set high [expr {$y(on) + 0.6}]

    # Top row, gates down and sources up to vdd
    set x 8.0
    set nsrc [drive::fet xnsrc pfet 5 1 8 $x $high bottom]       ;# Xnsrc
    set x [expr {[drive::ring_right $nsrc] + 2.0}]
    set p1 [drive::fet xp1 pfet 7.5 0.5 2 $x $high bottom]       ;# Xp1
    set x [expr {[drive::ring_right $p1] + 2.0}]
    set topa [drive::fet xtopa pfet 5 1 12 $x $high bottom]      ;# Xtop, first half
    set x [expr {[drive::ring_right $topa] + 2.0}]
    set topb [drive::fet xtopb pfet 5 1 12 $x $high bottom]      ;# Xtop, second half
    # Right edge level with Xnout (20 fingers of 0.79 um and 1.14 um of ring)
    set x [expr {[drive::ring_right $nout] - 20 * 0.79 - 1.14}]
    set pout [drive::fet xpout pfet 6.75 0.5 20 $x $high bottom] ;# Xpout
    # Just left of Xpout: gp, pb, pb and o1, each finger with vdd on its other side. There
    # the drain stubs come down over Xnf's drain strap, clear of the risers in the gaps.
    set x [expr {[drive::ring_right $topb] + 2.4}]
    set clampp [drive::fet xclampp pfet 4 0.5 4 $x $high bottom kit] ;# XMclampgp, XMclamppb, XMclampo1
    set clampp [drive::shift $clampp xclampp \
        [expr {[lindex [dict get $pout ring] 0] - 2.0 - [drive::ring_right $clampp]}]]
    if {[lindex [dict get $clampp ring] 0] < [drive::ring_right $topb] + 2.0} {
        error "the PMOS clamps do not fit before Xpout"
    }
    set top [list $nsrc $p1 $topa $topb $clampp $pout]

    set width [drive::snap [expr {[drive::ring_right $nout] + 3.5}]]
    set summit 0
    foreach dev $top {
        set summit [expr {max($summit, [drive::ring_top $dev])}]
    }
    set height [drive::snap [expr {$summit + 0.6 + $rail}]]

    # Rails, sources and body ties
    drive::rect metal1 0 0 $width $rail
    drive::rect metal1 0 [expr {$height - $rail}] $width $height
    foreach dev [list $psink $n1 $nout] {
        drive::comb $dev even [expr {$rail / 2.0}]
    }
    drive::comb $clampn odd [expr {$rail / 2.0}]
    foreach dev [list $nsrc $p1 $topa $topb $pout] {
        drive::comb $dev even [expr {$height - $rail / 2.0}]
    }
    drive::comb $clampp odd [expr {$height - $rail / 2.0}]
    foreach dev [list $n2 $nf] {
        drive::ring_tie $dev [expr {$rail / 2.0}]
    }
    foreach dev [list $p2 $pf] {
        drive::body_bridge $dev
    }
    foreach dev [concat $bottom $top] {
        drive::gate_bar $dev
    }

    # Drain straps on the channel side
    foreach name {psink n1 n2 p2 pf nf nsrc p1 topa topb} {
        set stub($name) [drive::drain [set $name]]
        set gate($name) [drive::gate_x [set $name]]
    }
    set gate(nout) [drive::gate_x $nout]
    set gate(pout) [drive::gate_x $pout]

    # Straps on the rail side of the floating devices, up the gaps
    set gap_nm [expr {[drive::ring_right $n1] + 1.2}]
    set gap_pm [expr {[drive::ring_right $n2] + 1.2}]
    set gap_gp [expr {[drive::ring_right $pf] + 1.2}]
    drive::side_strap $n2 even $gap_nm $y(nm)
    drive::side_strap $p2 even $gap_pm $y(pm)
    drive::side_strap $pf even $gap_gp $y(gp)
    drive::side_strap $nf even $gap_gp $y(gp)

    # vbn: bottom pad to the bias sink
    set x_vbn 6.0
    drive::gate_stub $psink $gate(psink) $y(vbn)
    drive::track [list $x_vbn $gate(psink)] $y(vbn)
    drive::via via1 $x_vbn $y(vbn)
    drive::vwire metal2 $x_vbn 1.0 [expr {$y(vbn) + 0.25}]

    # vbp: bottom pad to the gates of Xnsrc and Xtop
    set x_vbp 3.0
    drive::gate_stub $nsrc $gate(nsrc) $y(vbp)
    drive::gate_stub $topa $gate(topa) $y(vbp)
    drive::gate_stub $topb $gate(topb) $y(vbp)
    drive::track [list $x_vbp $gate(topb)] $y(vbp)
    drive::via via1 $x_vbp $y(vbp)
    drive::vwire metal2 $x_vbp 1.0 [expr {$y(vbp) + 0.25}]

    # nm: Xn1 diode and the source of Xn2
    drive::gate_stub $n1 $gate(n1) $y(nm)
    drive::drain_stub $n1 $stub(n1) $y(nm)
    drive::track [list $gate(n1) $gap_nm] $y(nm)

    # pm: Xp1 diode and the source of Xp2
    drive::gate_stub $p1 $gate(p1) $y(pm)
    drive::drain_stub $p1 $stub(p1) $y(pm)
    drive::track [list $gate(p1) $gap_pm] $y(pm)

    # pb: sink drain, Xp2 diode, gate of Xpf
    drive::drain_stub $psink $stub(psink) $y(pb)
    drive::gate_stub $p2 $gate(p2) $y(pb)
    drive::drain_stub $p2 $stub(p2) $y(pb)
    drive::gate_stub $pf $gate(pf) $y(pb)
    drive::track [list $stub(psink) $gate(pf)] $y(pb)

    # nb: Xnsrc drain, Xn2 diode, gate of Xnf
    drive::drain_stub $nsrc $stub(nsrc) $y(nb)
    drive::gate_stub $n2 $gate(n2) $y(nb)
    drive::drain_stub $n2 $stub(n2) $y(nb)
    drive::gate_stub $nf $gate(nf) $y(nb)
    drive::track [list $stub(nsrc) $gate(nf)] $y(nb)

    # gp: top source drains, floating pair, output PMOS gate
    drive::drain_stub $topa $stub(topa) $y(gp)
    drive::drain_stub $topb $stub(topb) $y(gp)
    drive::gate_stub $pout $gate(pout) $y(gp)
    drive::track [list $stub(topa) $gate(pout)] $y(gp)

    # gn: left pad, floating pair, output NMOS gate
    drive::drain_stub $pf $stub(pf) $y(gn)
    drive::drain_stub $nf $stub(nf) $y(gn)
    drive::gate_stub $nout $gate(nout) $y(gn)
    drive::track [list 1.0 $gate(nout)] $y(gn)
    drive::via via1 1.0 $y(gn)

    # Power-down clamps. off and on come up from pads on the bottom edge, off beside the
    # NMOS clamps and on in the gap before Xnout.
    # Each gate stub leaves the bar over a source stripe, clear of the drain stubs.
    lassign [dict get $clampn stripes] x_gn x_vss x_nb
    drive::stripe_stub $clampn $x_gn $y(gn)
    drive::stripe_stub $clampn $x_nb $y(nb)
    set gate(clampn) $x_vss
    drive::gate_stub $clampn $gate(clampn) $y(off)
    drive::track [list $gate(clampn) $x_off] $y(off)
    drive::via via1 $x_off $y(off)
    drive::vwire metal2 $x_off 1.0 [expr {$y(off) + 0.25}]
    drive::track [list $stub(nsrc) $gate(nf) $x_nb] $y(nb)
    drive::track [list 1.0 $gate(nout) $x_gn] $y(gn)

    lassign [dict get $clampp stripes] x_gp - x_pb x_vdd x_o1
    drive::stripe_stub $clampp $x_gp $y(gp)
    drive::stripe_stub $clampp $x_pb $y(pb)
    drive::track [list $stub(psink) $gate(pf) $x_pb] $y(pb)
    set gate(clampp) $x_vdd
    drive::gate_stub $clampp $gate(clampp) $y(on)
    drive::track [list $gate(clampp) $x_on] $y(on)
    drive::via via1 $x_on $y(on)
    drive::vwire metal2 $x_on 1.0 [expr {$y(on) + 0.25}]

    # o1 lands from above on the last stripe, between the source comb's teeth
    lassign [dict get $clampp diff] dy1 dy2
    set o1_y [expr {$dy2 + 0.8}]
    drive::rect metal1 [expr {$x_o1 - 0.13}] [expr {$dy2 - 0.3}] [expr {$x_o1 + 0.13}] [expr {$o1_y + 0.2}]
    drive::rect via1 [expr {$x_o1 - 0.13}] [expr {$o1_y - 0.13}] [expr {$x_o1 + 0.13}] [expr {$o1_y + 0.13}]
    drive::rect metal2 [expr {$x_o1 - 0.3}] [expr {$o1_y - 0.3}] [expr {$x_o1 + 0.3}] [expr {$o1_y + 0.3}]
    drive::via via2 $x_o1 $o1_y 0.28
    drive::rect metal3 [expr {$x_o1 - 0.5}] [expr {$o1_y - 0.5}] [expr {$x_o1 + 0.5}] [expr {$o1_y + 0.5}]
    box values [drive::um [expr {$x_o1 - 0.5}]] [drive::um [expr {$o1_y - 0.5}]] \
        [drive::um [expr {$x_o1 + 0.5}]] [drive::um [expr {$o1_y + 0.5}]]
    label o1 FreeSans 0.1 0 0 0 c metal3
    port make

    # out: wide metal2 from both drain straps to the right and top pads
    lassign [dict get $nout diff] dy1 dy2
    set strap_n [list [expr {$dy2 - 3.2}] [expr {$dy2 - 0.2}]]
    drive::strap $nout odd {*}$strap_n
    lassign [dict get $pout diff] dy1 dy2
    set strap_p [list [expr {$dy1 + 0.2}] [expr {$dy1 + 3.2}]]
    drive::strap $pout odd {*}$strap_p
    set x_out [expr {$gate(pout) + 1.5}]
    drive::rect metal2 $x_out [lindex $strap_n 0] $width [lindex $strap_p 1]
    drive::rect metal2 [expr {$width - 2.0}] [lindex $strap_n 0] $width $height

    # Pins
    set pad_gn [expr {round($y(gn) * 2.0) / 2.0}]
    set pad_out [expr {round(($low + $high) / 2.0 * 2.0) / 2.0}]
    set middle [expr {round($width / 2.0)}]
    drive::power_pad vdd 10.0 [expr {$height - $rail}] 14.0 $height
    drive::power_pad vdd [expr {$middle - 2.0}] [expr {$height - $rail}] [expr {$middle + 2.0}] $height
    drive::power_pad vdd [expr {$width - 8.0}] [expr {$height - $rail}] [expr {$width - 4.0}] $height
    drive::power_pad vss 16.0 0 20.0 $rail
    drive::power_pad vss [expr {$middle - 2.0}] 0 [expr {$middle + 2.0}] $rail
    drive::power_pad vss [expr {$width - 8.0}] 0 [expr {$width - 4.0}] $rail
    drive::pad vbn [expr {$x_vbn - 1.0}] 0 [expr {$x_vbn + 1.0}] 2.0
    drive::pad vbp [expr {$x_vbp - 1.0}] 0 [expr {$x_vbp + 1.0}] 2.0
    drive::pad off [expr {$x_off - 1.0}] 0 [expr {$x_off + 1.0}] 2.0
    drive::pad on [expr {$x_on - 1.0}] 0 [expr {$x_on + 1.0}] 2.0
    # gp stays inside the core, so it gets a port on its track for probes only
    box values [drive::um [expr {$gate(pout) - 1.2}]] [drive::um [expr {$y(gp) - 0.2}]] \
        [drive::um [expr {$gate(pout) - 0.6}]] [drive::um [expr {$y(gp) + 0.2}]]
    label gp FreeSans 0.1 0 0 0 c metal1
    port make
    drive::pad gn 0 [expr {$pad_gn - 1.0}] 2.0 [expr {$pad_gn + 1.0}]
    drive::pad out [expr {$width - 2.0}] [expr {$pad_out - 1.0}] $width [expr {$pad_out + 1.0}]
    drive::pad out [expr {$width - 2.0}] [expr {$height - 2.0}] $width $height

    drive::finish pg_output
    return [dict create width $width height $height out [expr {$width - 1.0}] \
        out_y $pad_out off $x_off on $x_on o1 [list $x_o1 $o1_y] middle $middle]
}

# Miller capacitors
#
# A unit is placed by the lower left of its metal3 plate, which is w + 1.86
# wide and w + 0.4 tall. The kit's cell adds a via3 strip to the plate along
# its right side, so top plates are joined above and below the units, never
# across that strip. The dict holds the metal4 over the top plate.

proc drive::mim {name w x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    return [dict create \
        top [list [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $w}]] \
        strip_top [expr {$y + $w + 0.34}]]
}

# Metal3 pad reached from metal4 through a via3 array above its via2 array
proc drive::plate_pad {net x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y1 + 1.3}]
    rect via3 [expr {$x1 + 0.3}] [expr {$y1 + 1.7}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.1 0 0 0 c metal3
    port make
}

proc draw_pg_miller {} {
    drive::fresh pg_miller

    set big 28.5
    set small 15.0
    set plate [expr {$big + 1.86}]
    set step [expr {$plate + 1.0}]
    set base 4.5
    set upper [expr {$base + $big + 0.4 + 2.0}]

    # Units: Cm1 on three columns over two rows, Cm2 under the first column
    set cm2 [drive::mim xcm2_1 $small 0 $base]                      ;# Xcm2_1
    set low1 [drive::mim xcm1_1 $big $step $base]                   ;# Xcm1_1
    set low2 [drive::mim xcm1_2 $big [expr {2 * $step}] $base]      ;# Xcm1_2
    set high0 [drive::mim xcm1_3 $big 0 $upper]                     ;# Xcm1_3
    set high1 [drive::mim xcm1_4 $big $step $upper]                 ;# Xcm1_4
    set high2 [drive::mim xcm1_5 $big [expr {2 * $step}] $upper]    ;# Xcm1_5

    set width [expr {2 * $step + $plate}]
    set sheet_top [expr {$upper + $big + 0.4}]

    # Bottom plates: one metal3 sheet on out
    drive::rect metal3 0 $base $width $sheet_top

    # Top plates of Cm1: a bus above the upper row, bridges between rows
    set bus [expr {[dict get $high0 strip_top] + 0.5}]
    set half 2.0
    foreach unit [list $high0 $high1 $high2] {
        lassign [dict get $unit top] px1 py1 px2 py2
        set xc [expr {($px1 + $px2) / 2.0}]
        drive::rect metal4 [expr {$xc - $half}] [expr {$py2 - 1.0}] \
            [expr {$xc + $half}] [expr {$bus + 1.5}]
    }
    set px1 [lindex [dict get $high0 top] 0]
    set px2 [lindex [dict get $high2 top] 2]
    drive::rect metal4 [expr {$px1 + $big / 2.0 - $half}] $bus \
        [expr {$px2 - $big / 2.0 + $half}] [expr {$bus + 1.5}]
    foreach pair [list [list $low1 $high1] [list $low2 $high2]] {
        lassign $pair below above
        lassign [dict get $below top] px1 py1 px2 py2
        set qy1 [lindex [dict get $above top] 1]
        set xc [expr {($px1 + $px2) / 2.0}]
        drive::rect metal4 [expr {$xc - $half}] [expr {$py2 - 1.0}] \
            [expr {$xc + $half}] [expr {$qy1 + 1.0}]
    }

    # Pads on the bottom edge
    lassign [dict get $low1 top] px1 py1 px2 py2
    set x_o1 [expr {round(($px1 + $px2)) / 2.0}]
    drive::rect metal4 [expr {$x_o1 - 1.0}] 1.5 [expr {$x_o1 + 1.0}] [expr {$py1 + 1.0}]
    drive::plate_pad o1 [expr {$x_o1 - 1.0}] 0 [expr {$x_o1 + 1.0}] 3.0

    lassign [dict get $cm2 top] px1 py1 px2 py2
    set x_gn [expr {round(($px1 + $px2)) / 2.0}]
    drive::rect metal4 [expr {$x_gn - 1.0}] 1.5 [expr {$x_gn + 1.0}] [expr {$py1 + 1.0}]
    drive::plate_pad gn [expr {$x_gn - 1.0}] 0 [expr {$x_gn + 1.0}] 3.0

    set x_out [expr {floor($width) - 2.0}]
    drive::rect metal3 [expr {$x_out - 2.0}] 0 [expr {$x_out + 2.0}] $base
    drive::pad out [expr {$x_out - 2.0}] 0 [expr {$x_out + 2.0}] 3.0

    drive::finish pg_miller
    return [dict create out $x_out]
}
