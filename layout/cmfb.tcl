# Common-mode feedback region of the fully differential opamp (cell pg_cmfb)

source [file join [file dirname [info script]] draw.tcl]

namespace eval cmfb {
    # Sizes from cells/pg_cmfb.spice (um, w over all fingers)
    variable sizes {
        sense     {w 1 l 196}
        csense    {w 5 l 5}
        fasttail  {w 40 l 2 nf 4}
        fastpair  {w 3 l 0.5 nf 1}
        fastload  {w 8 l 2 nf 2}
        isolate   {w 0.35 l 107}
        slowtail  {w 2 l 2 nf 1}
        slowpair  {w 1 l 16 nf 1}
        slowload  {w 1 l 16 nf 1}
        cslow     {w 10 l 10}
        trim      {w 2 l 8 nf 1}
        clamp     {w 1 l 0.5 nf 1}
        cutslow   {w 2 l 0.5 nf 1}
    }

    # Series segments per resistor
    variable segments 4
    variable isolate_segments 4

    # Error amplifier pair gates
    variable gates {
        fastsense cms
        fastref   vcm
        slowsense cmslow
        slowref   vcm
    }

    # Rails, tracks and edge margin (um)
    variable rail 1.5
    variable pitch 0.8
    variable margin 0.5

    # Channel tracks, bottom up. Stubs from the row under a channel reach the lower levels
    # and stubs from the row over it the upper ones, except where the net is the same.
    variable levels {
        low  {fasttail 0 slowtail 1 cms 2 vbt 3 vcm 4 cmc 5 fastref 6 trim 7 off 8 vss 9}
        high {slowtop 0 slowd 1 trim 2 cmslow 3 vcm 4 slowtail 5}
    }

    # Sense array, strips from the left, A on fbp and B on fbn. A link joins strips at
    # their bottom or top heads on a metal2 level, 1 being the outermost. The chains run
    # fbp 1-3-7-5 cms and fbn 8-6-2-4 cms, mirror images, but the two links that cross
    # the centre line overlap and so take levels 1 and 2.
    variable strips {D A B A B A B A B D}
    variable links {
        bottom 1 {3 7}   bottom 2 {2 6}   bottom 3 {4 5}
        top 1 {1 3}      top 1 {6 8}
        top 2 {2 4}      top 2 {5 7}
    }
}

# Geometry helpers
#
# The right half is drawn by the same code as the left with flip set: every x then goes
# through X, which mirrors it about the centre line.

namespace eval cmfb {
    variable flip 0
    variable centre 0.0
    variable shapes {}
}

interp alias {} cmfb::um {} draw::um

proc cmfb::size {device key} {
    variable sizes
    return [dict get [dict get $sizes $device] $key]
}

proc cmfb::X {x} {
    variable flip
    variable centre
    return [expr {$flip ? 2.0 * $centre - $x : $x}]
}

proc cmfb::rect {layer x1 y1 x2 y2} {
    draw::rect $layer [X $x1] $y1 [X $x2] $y2
}

proc cmfb::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Net metal for the short check
proc cmfb::wire {layer net x1 y1 x2 y2} {
    variable shapes
    rect $layer $x1 $y1 $x2 $y2
    set a [X $x1]
    set b [X $x2]
    lappend shapes [list $layer $net [expr {min($a, $b)}] [expr {min($y1, $y2)}] \
        [expr {max($a, $b)}] [expr {max($y1, $y2)}]]
}

# Via1, metals 0.03 um past the cut
proc cmfb::via1 {net x y1 y2} {
    rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    wire metal2 $net [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc cmfb::via2 {net x y} {
    wire metal2 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    wire metal3 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square via2 $x $y 0.15
}

proc cmfb::via3 {net x y} {
    wire metal3 $net [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    square via3 $x $y 0.3
}

# Two nets closer than the metal spacing would short or fail DRC, so the drawing stops
proc cmfb::check_shapes {} {
    variable shapes
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net ax1 ay1 ax2 ay2
        set space [expr {$layer eq "metal2" ? 0.14 : 0.3}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other other_net bx1 by1 bx2 by2
            if {$other ne $layer || $other_net eq $net} continue
            set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$gap_x < $space - 1e-6 && $gap_y < $space - 1e-6} {
                error [format "%s of %s and %s meet near x = %.2f, y = %.2f um" \
                    $layer $net $other_net $ax1 $ay1]
            }
        }
    }
}

# The first x from x0 on, in steps of step, where boxes {layer half y1 y2} centred on x,
# and on its mirror image when mirrored is 1, keep clear of every other net's metal
proc cmfb::free_x {net x0 step boxes {mirrored 0}} {
    variable shapes
    variable centre
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$x0 + $k * $step}]
        set places [expr {$mirrored ? [list $x [expr {2.0 * $centre - $x}]] : [list $x]}]
        set clear 1
        foreach place $places {
            foreach item $boxes {
                lassign $item layer half y1 y2
                set space [expr {$layer eq "metal2" ? 0.14 : 0.3}]
                foreach shape $shapes {
                    lassign $shape other other_net sx1 sy1 sx2 sy2
                    if {$other ne $layer || $other_net eq $net} continue
                    if {$sx1 - $place - $half < $space && $place - $half - $sx2 < $space
                            && $sy1 - $y2 < $space && $y1 - $sy2 < $space} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} {return $x}
    }
    error "no room for $net near x = $x0 um"
}

# Transistors
#
# A device is placed with the lower left corner of its guard ring's centre line at
# (x, y), its gate contacts on the top or bottom side. The dict holds the ring, the
# diffusion span, the gate span, the gate contact row and the x of every source/drain
# stripe, stripe 0 on the left.

proc cmfb::fet {name device x y gate args} {
    set top [expr {$gate eq "top"}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args guard 1 \
        topc $top botc [expr {!$top}]

    # FIXED_BBOX is the ring's centre line, in internal units of 5 nm
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    set ring [list $x $y [expr {$x + ($fx2 - $fx1) * 0.005}] [expr {$y + ($fy2 - $fy1) * 0.005}]]

    set channel [dict get {nfet_01v8_lvt nmoslvt pfet_01v8_lvt pmoslvt \
        nfet_01v8 nmos pfet_01v8 pmos} $device]
    lassign [draw::layer_bbox $ring $channel] gx1 gy1 gx2 gy2
    lassign [draw::layer_bbox $ring polycont] px1 py1 px2 py2

    # The generator steps fingers by l + 0.29 um, stripes midway between gates
    set l [dict get $args l]
    set stripes {}
    for {set i 0} {$i <= [dict get $args nf]} {incr i} {
        lappend stripes [expr {$gx1 - 0.145 + $i * ($l + 0.29)}]
    }
    return [dict create name $name device $device params $args ring $ring \
        diff [list $gy1 $gy2] gates [list $gx1 $gx2] bar [expr {($py1 + $py2) / 2.0}] \
        gate $gate stripes $stripes]
}

# The generated devices are symmetric, so a mirror image is the same cell at the
# mirrored place, and the left device's dict serves it through X
proc cmfb::mirror {dev name} {
    variable centre
    lassign [dict get $dev ring] x1 y1 x2 y2
    set x [expr {2.0 * $centre - $x2}]
    box values [um $x] [um $y1] [um $x] [um $y1]
    set top [expr {[dict get $dev gate] eq "top"}]
    magic::gencell sky130::sky130_fd_pr__[dict get $dev device] $name \
        {*}[dict get $dev params] guard 1 topc $top botc [expr {!$top}]
}

# Placed device moved right
proc cmfb::shift {dev dx} {
    return [draw::shift $dev [dict get $dev name] $dx]
}

proc cmfb::ring_edge {dev side} {
    lassign [dict get $dev ring] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

proc cmfb::stripe {dev index} {
    return [lindex [dict get $dev stripes] $index]
}

proc cmfb::stripes {dev parity} {
    set result {}
    set i 0
    foreach x [dict get $dev stripes] {
        if {$i % 2 == ($parity eq "odd")} {lappend result $x}
        incr i
    }
    return $result
}

# Where a stripe takes its via: 0.35 um inside the diffusion on the channel side, or on
# the far side
proc cmfb::via_y {dev {side channel}} {
    lassign [dict get $dev diff] dy1 dy2
    set top [expr {([dict get $dev gate] eq "top") == ($side eq "channel")}]
    return [expr {$top ? $dy2 - 0.35 : $dy1 + 0.35}]
}

# Via1 on a stripe
proc cmfb::end_via {dev net x {side channel}} {
    set y [via_y $dev $side]
    via1 $net $x [expr {$y - 0.13}] [expr {$y + 0.13}]
    return $y
}

# Metal2 strap on the channel side
proc cmfb::strap {dev net xs} {
    lassign [dict get $dev diff] dy1 dy2
    if {[dict get $dev gate] eq "top"} {
        set span [list [expr {$dy2 - 1.0}] [expr {$dy2 - 0.2}]]
    } else {
        set span [list [expr {$dy1 + 0.2}] [expr {$dy1 + 1.0}]]
    }
    lassign $span y1 y2
    wire metal2 $net [expr {[lindex $xs 0] - 0.16}] $y1 [expr {[lindex $xs end] + 0.16}] $y2
    foreach x $xs {
        via1 $net $x [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
    }
    return $span
}

# Stripes xs run on metal1 through the ring to a rail at y, an mcon tying the ring
# where each crosses it
proc cmfb::comb {dev xs y} {
    lassign [dict get $dev diff] dy1 dy2
    set from [expr {$y < $dy1 ? $dy1 : $dy2}]
    set edge [ring_edge $dev [expr {$y < $dy1 ? "bottom" : "top"}]]
    foreach x $xs {
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
        square mcon $x $edge 0.085
    }
}

# Local interconnect from an end stripe to the ring, so the body follows it
proc cmfb::body_bridge {dev x} {
    lassign [dict get $dev diff] dy1 dy2
    set yc [expr {($dy1 + $dy2) / 2.0}]
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    set edge [expr {$x < ($rx1 + $rx2) / 2.0 ? $rx1 : $rx2}]
    rect locali [expr {min($x, $edge) - 0.085}] [expr {$yc - 0.3}] \
        [expr {max($x, $edge) + 0.085}] [expr {$yc + 0.3}]
}

# One-finger device of the slow path in the upper channel: body tied to the rail at y, source
# and drain stripes up to their nets, and the gate taken up a given number of thirds across
proc cmfb::slow_device {dev y source drain gate thirds} {
    ring_tie $dev $y
    set x [stripe $dev 0]
    stub high $source $x [end_via $dev $source $x]
    set x [stripe $dev 1]
    stub high $drain $x [end_via $dev $drain $x]
    gate_bar $dev
    lassign [dict get $dev ring] rx1 - rx2 -
    set x [expr {$rx1 + $thirds * ($rx2 - $rx1) / 3.0}]
    stub high $gate $x [gate_via $dev $gate $x]
}

# Ring tie to a rail
proc cmfb::ring_tie {dev y} {
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    set x [expr {($rx1 + $rx2) / 2.0}]
    set edge [expr {$y < $ry1 ? $ry1 : $ry2}]
    square mcon $x $edge 0.085
    rect metal1 [expr {$x - 0.2}] [expr {min($y, $edge - 0.2)}] \
        [expr {$x + 0.2}] [expr {max($y, $edge + 0.2)}]
}

# Gate bar, optionally run out to x
proc cmfb::gate_bar {dev {x {}}} {
    lassign [dict get $dev gates] gx1 gx2
    set y [dict get $dev bar]
    set x1 [expr {$gx1 + 0.04}]
    set x2 [expr {$gx2 - 0.04}]
    if {$x ne {}} {
        set x1 [expr {min($x1, $x - 0.2)}]
        set x2 [expr {max($x2, $x + 0.2)}]
    }
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Via1 on the gate bar
proc cmfb::gate_via {dev net x} {
    set y [dict get $dev bar]
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    via1 $net $x [expr {$y - 0.13}] [expr {$y + 0.13}]
    return $y
}

# Channel wiring
#
# A stub is a metal2 riser at x from a terminal at y, already on metal2, to its net's
# track in a channel. Each track runs on metal1 through all of its stubs.

namespace eval cmfb {
    variable stubs {}
    variable low {}
}

proc cmfb::track_y {channel net} {
    variable levels
    variable low
    variable pitch
    return [expr {[dict get $low $channel] + [dict get $levels $channel $net] * $pitch}]
}

proc cmfb::stub {channel net x y} {
    variable stubs
    set track [track_y $channel $net]
    wire metal2 $net [expr {$x - 0.2}] [expr {min($y, $track) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y, $track) + 0.2}]
    via1 $net $x [expr {$track - 0.13}] [expr {$track + 0.13}]
    lappend stubs [list $channel $net [X $x]]
}

# Metal3 riser foot on a track
proc cmfb::landing {channel net x} {
    set y [track_y $channel $net]
    stub $channel $net $x $y
    via2 $net $x $y
    return $y
}

proc cmfb::draw_tracks {} {
    variable stubs
    set ends [dict create]
    foreach item $stubs {
        lassign $item channel net x
        dict lappend ends [list $channel $net] $x
    }
    dict for {key xs} $ends {
        set xs [lsort -real $xs]
        set y [track_y {*}$key]
        draw::rect metal1 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }
}

# Pads

# Labelled metal3 pin square
proc cmfb::pin {net x y} {
    wire metal3 $net [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    box values [um [expr {[X $x] - 1.0}]] [um [expr {$y - 1.0}]] \
        [um [expr {[X $x] + 1.0}]] [um [expr {$y + 1.0}]]
    label $net FreeSans 0.1 0 0 0 c metal3
    port make
}

# Power pad on a rail
proc cmfb::power_pad {net x y} {
    variable rail
    set y1 [expr {$y - $rail / 2.0}]
    set y2 [expr {$y + $rail / 2.0}]
    wire metal2 $net [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
    wire metal3 $net [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
    rect via1 [expr {$x - 1.7}] [expr {$y1 + 0.3}] [expr {$x + 1.7}] [expr {$y2 - 0.3}]
    rect via2 [expr {$x - 1.7}] [expr {$y1 + 0.3}] [expr {$x + 1.7}] [expr {$y2 - 0.3}]
    box values [um [expr {[X $x] - 2.0}]] [um $y1] [um [expr {[X $x] + 2.0}]] [um $y2]
    label $net FreeSans 0.1 0 0 0 c metal3
    port make
}

# Passive devices

# res_high_po array placed by the lower left corner of its ring's centre line. The kit
# draws a fixed set of widths, so a narrower strip comes from the next wider generator
# with its width limits set to w. The ring is l + 5.29 um tall, the strips 0.48 um apart,
# and each head's metal lies 0.595 to 2.7 um inside the ring.
proc cmfb::resistor {name w l nx x y} {
    foreach {limit suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {$w <= $limit + 1e-6} break
    }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$suffix $name \
        w $w l $l nx $nx guard 1 wmin $w wmax $w
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    set width [expr {($fx2 - $fx1) * 0.005}]
    set height [expr {($fy2 - $fy1) * 0.005}]
    set pitch [expr {$w + 0.48}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [expr {$x + $width / 2.0 + ($i - ($nx - 1) / 2.0) * $pitch}]
    }
    return [dict create ring [list $x $y [expr {$x + $width}] [expr {$y + $height}]] \
        strips $xs bottom [list [expr {$y + 0.595}] [expr {$y + 2.7}]] \
        top [list [expr {$y + $height - 2.7}] [expr {$y + $height - 0.595}]]]
}

# MIM capacitor placed by the lower left corner of its metal3 plate, which is w + 1.86
# wide and w + 0.4 tall. Mirrored, its via3 strip comes on the left. The dict holds the
# metal4 over the top plate and the metal3 plate.
proc cmfb::mim {name w x y mirrored} {
    set width [expr {$w + 1.86}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    if {$mirrored} {
        select cell $name
        sideways
        select clear
        set top [list [expr {$x + $width - $w}] [expr {$y + 0.4}] \
            [expr {$x + $width - 0.4}] [expr {$y + $w}]]
    } else {
        set top [list [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $w}]]
    }
    return [dict create top $top plate [list $x $y [expr {$x + $width}] [expr {$y + $w + 0.4}]]]
}

proc draw_pg_cmfb {} {
    cmfb::draw
}

proc cmfb::draw {} {
    variable rail
    variable pitch
    variable margin
    variable levels
    variable low
    variable gates
    variable segments
    variable isolate_segments
    variable strips
    variable links
    variable stubs {}
    variable shapes {}
    variable flip 0
    variable centre

    draw::fresh pg_cmfb

    # Sizes
    set sense_l [expr {[size sense l] / double($segments)}]
    set isolate_l [expr {[size isolate l] / double($isolate_segments)}]
    foreach device {fasttail fastpair fastload slowtail slowpair slowload trim clamp cutslow} {
        set w($device) [size $device w]
        set l($device) [size $device l]
        set nf($device) [size $device nf]
    }
    foreach device {fastpair slowtail slowpair slowload trim clamp cutslow} {
        if {$nf($device) != 1} {
            error "$device is drawn as one finger, not $nf($device)"
        }
    }
    if {[llength $strips] != 2 * $segments + 2 || $isolate_segments != 4} {
        error "the links are drawn for four segments of each resistor"
    }

    # Vertical plan
    # The sense array sets the height. The rows and channels fill the span between its
    # heads, and the rails and tracks run across its strips.
    set sense_height [expr {$sense_l + 5.29}]
    set isolate_height [expr {$isolate_l + 5.29}]
    set height [expr {ceil(($sense_height + 1.2) * 2.0) / 2.0}]
    set sense_y [expr {($height - $sense_height) / 2.0}]
    set span_low [expr {$sense_y + 2.7 + 0.65}]
    set span_high [expr {$sense_y + $sense_height - 2.7 - 0.65}]
    set vss_low [expr {$span_low + $rail / 2.0}]

    # Left half, bottom up: row c (tails and fast pair, gates up) on the lower vss rail,
    # channel low, row d (fast load and switches, gates down) under the vdd rail, row b
    # (slow load, gates up) on it, channel high, row a (slow pair, gates down) under the
    # upper vss rail

    # Row c
    set y [expr {$span_low + $rail + 0.6}]
    set slowtail [fet xslowtail_l nfet_01v8_lvt $margin $y top \
        w [expr {$w(slowtail) / 2.0}] l $l(slowtail) nf 1] ;# Xslowtail, halved for the mirror
    set x [expr {[ring_edge $slowtail right] + 0.6}]
    set finger [expr {$w(fasttail) / 2.0 / $nf(fasttail)}]
    set fasttail [fet xfasttail_l nfet_01v8_lvt $x $y top \
        w $finger l $l(fasttail) nf $nf(fasttail)] ;# Xfasttail, halved for the mirror
    set x [expr {[ring_edge $fasttail right] + 0.6}]
    set fastsense [fet xfastsense nfet_01v8_lvt $x $y top \
        w $w(fastpair) l $l(fastpair) nf 1] ;# Xfastsense, mirrored by Xfastref
    set inner [ring_edge $fastsense right]

    set summit 0
    foreach dev [list $slowtail $fasttail $fastsense] {
        set summit [expr {max($summit, [ring_edge $dev top])}]
    }
    dict set low low [expr {$summit + 0.6}]
    set channel_top [expr {[dict get $low low] + \
        [tcl::mathfunc::max {*}[dict values [dict get $levels low]]] * $pitch + 0.6}]

    # Row d
    # The slow load's supply switch sits at the outer edge, where its drain can rise
    # beside the slow load's source, and the clamp next to it, which keeps trim off the
    # edge. Both switches' gates leave their bars 0.6 um past the ring. The fast diode is
    # flush with the inner edge, which moves out when the switches or, on the right,
    # Xtrim leave it too little room.
    set y $channel_top
    set cutslow [fet xcutslow pfet_01v8 $margin $y bottom \
        w $w(cutslow) l $l(cutslow) nf 1] ;# XMcutslow, schematic size
    set clamp [fet xclamp nfet_01v8 [expr {[ring_edge $cutslow right] + 1.4}] $y bottom \
        w $w(clamp) l $l(clamp) nf 1] ;# XMclamptrim, schematic size
    set off_x [expr {[ring_edge $clamp right] + 0.6}]

    # Drawn apart first, so that measuring them picks up no other device's contacts
    set trim [fet xtrim nfet_01v8_lvt -200 $y bottom \
        w $w(trim) l $l(trim) nf 1] ;# Xtrim, schematic size
    set finger [expr {$w(fastload) / $nf(fastload)}]
    set fastdiode [fet xfastdiode pfet_01v8_lvt -100 $y bottom \
        w $finger l $l(fastload) nf $nf(fastload)] ;# Xfastdiode, mirrored by Xfastload
    set width_trim [expr {[ring_edge $trim right] - [ring_edge $trim left]}]
    set width_diode [expr {[ring_edge $fastdiode right] - [ring_edge $fastdiode left]}]
    set inner [expr {max($inner, max($off_x, $margin + $width_trim) + 1.5 + $width_diode)}]
    set fastdiode [shift $fastdiode [expr {$inner - [ring_edge $fastdiode right]}]]

    set summit 0
    foreach dev [list $cutslow $clamp $trim $fastdiode] {
        set summit [expr {max($summit, [ring_edge $dev top])}]
    }
    set vdd_y [expr {$summit + 0.6 + $rail / 2.0}]

    # Rows b and a
    set y [expr {$vdd_y + $rail / 2.0 + 0.6}]
    set slowdiode [fet xslowdiode pfet_01v8_lvt $margin $y top \
        w $w(slowload) l $l(slowload) nf 1] ;# Xslowdiode, mirrored by Xslowmirror
    dict set low high [expr {[ring_edge $slowdiode top] + 0.6}]
    set y [expr {[dict get $low high] + \
        [tcl::mathfunc::max {*}[dict values [dict get $levels high]]] * $pitch + 0.6}]
    set slowsense [fet xslowsense nfet_01v8_lvt $margin $y bottom \
        w $w(slowpair) l $l(slowpair) nf 1] ;# Xslowsense, mirrored by Xslowref
    set vss_high [expr {[ring_edge $slowsense top] + 0.6 + $rail / 2.0}]
    if {$vss_high + $rail / 2.0 > $span_high} {
        error [format "the rows reach %.2f um, past the sense array's heads at %.2f um" \
            [expr {$vss_high + $rail / 2.0}] $span_high]
    }
    foreach dev [list $slowdiode $slowsense] {
        set inner [expr {max($inner, [ring_edge $dev right])}]
    }

    # Isolation resistor
    # Its feet sit in row d's band and its heads above the upper vss rail, where no rail
    # or track crosses its column.
    set isolate_y $channel_top
    if {$isolate_y + 2.7 > $vdd_y - $rail / 2.0 - 0.2
            || $isolate_y + $isolate_height - 2.7 < $vss_high + $rail / 2.0 + 0.2
            || $isolate_y + $isolate_height > $height - 0.5} {
        error "the isolation resistor's heads do not fall clear of the rails"
    }
    set isolate [resistor xisolate_l [size isolate w] $isolate_l [expr {$isolate_segments / 2}] \
        [expr {$inner + 1.2}] $isolate_y] ;# XRisolate, half of its segments

    # Sense array on the centre line
    set x [expr {[lindex [dict get $isolate ring] 2] + 0.6}]
    set array [resistor xsense [size sense w] $sense_l [llength $strips] \
        $x $sense_y] ;# XRsensep and XRsensen, interdigitated
    lassign [dict get $array ring] ax1 ay1 ax2 ay2
    set centre [expr {($ax1 + $ax2) / 2.0}]
    set width [expr {2.0 * $centre}]

    # Right half
    # Mirror images of the left half's devices, and Xtrim moved to the outer edge of row
    # d, where the left half has its two switches
    mirror $slowtail xslowtail_r ;# Xslowtail, halved for the mirror
    mirror $fasttail xfasttail_r ;# Xfasttail, halved for the mirror
    mirror $fastsense xfastref ;# Xfastref
    mirror $fastdiode xfastload ;# Xfastload
    mirror $slowdiode xslowmirror ;# Xslowmirror
    mirror $slowsense xslowref ;# Xslowref
    set x [expr {$width - [lindex [dict get $isolate ring] 2]}]
    resistor xisolate_r [size isolate w] $isolate_l [expr {$isolate_segments / 2}] \
        $x $isolate_y ;# XRisolate, half of its segments
    set trim [shift $trim [expr {$width - $margin - [ring_edge $trim right]}]]

    # Rails across the whole width
    foreach y [list $vss_low $vdd_y $vss_high] {
        draw::rect metal1 0 [expr {$y - $rail / 2.0}] $width [expr {$y + $rail / 2.0}]
    }

    # Resistor rings on vss rails
    lassign [dict get $isolate ring] ix1 iy1 ix2 iy2
    set rings [list [dict get $array ring] [dict get $isolate ring] \
        [list [expr {$width - $ix2}] $iy1 [expr {$width - $ix1}] $iy2]]
    foreach ring $rings {
        lassign $ring x1 y1 x2 y2
        foreach y [list $vss_low $vss_high] {
            if {$y < $y1 || $y > $y2} continue
            foreach x [list $x1 $x2] {
                foreach dy {-0.45 0.0 0.45} {
                    draw::rect mcon [expr {$x - 0.085}] [expr {$y + $dy - 0.085}] \
                        [expr {$x + 0.085}] [expr {$y + $dy + 0.085}]
                }
            }
        }
    }

    # Both halves
    set table [dict create \
        0 {pair fastsense pair_drain cmc load cmc slow_pair slowsense slow_drain slowd} \
        1 {pair fastref pair_drain fastref load fastref slow_pair slowref slow_drain trim}]
    foreach side {0 1} {
        set flip $side
        set nets [dict get $table $side]

        # Row c: tail halves
        comb $slowtail [list [stripe $slowtail 0]] $vss_low
        set x [stripe $slowtail 1]
        stub low slowtail $x [end_via $slowtail slowtail $x]
        gate_bar $slowtail
        set x [expr {([stripe $slowtail 0] + [stripe $slowtail 1]) / 2.0}]
        stub low vbt $x [gate_via $slowtail vbt $x]

        set drains [stripes $fasttail odd]
        comb $fasttail [stripes $fasttail even] $vss_low
        lassign [strap $fasttail fasttail $drains] strap_y1 strap_y2
        stub low fasttail [lindex $drains 0] $strap_y2
        gate_bar $fasttail
        set x [expr {[lindex [dict get $fasttail gates] 0] + 0.25}]
        stub low vbt $x [gate_via $fasttail vbt $x]

        # Row c: fast pair, its source on the tail's drain strap
        ring_tie $fastsense $vss_low
        set source [stripe $fastsense 0]
        set drain [stripe $fastsense 1]
        set y [end_via $fastsense fasttail $source]
        wire metal2 fasttail [lindex $drains end] $strap_y1 [expr {$source + 0.16}] $strap_y2
        wire metal2 fasttail [expr {$source - 0.16}] [expr {$y - 0.16}] \
            [expr {$source + 0.16}] $strap_y2
        set net [dict get $nets pair_drain]
        stub low $net $drain [end_via $fastsense $net $drain]
        set x [expr {[ring_edge $fastsense right] + 0.6}]
        gate_bar $fastsense $x
        set net [dict get $gates [dict get $nets pair]]
        stub low $net $x [gate_via $fastsense $net $x]

        # Row d: fast load, a diode
        comb $fastdiode [stripes $fastdiode even] $vdd_y
        set net [dict get $nets load]
        foreach x [stripes $fastdiode odd] {
            stub low $net $x [end_via $fastdiode $net $x]
        }
        gate_bar $fastdiode
        set x [expr {[lindex [dict get $fastdiode gates] 0] + 0.25}]
        stub low $net $x [gate_via $fastdiode $net $x]

        # Row b: slow load, source on slowtop, body on the vdd rail
        slow_device $slowdiode $vdd_y slowtop [dict get $nets slow_drain] slowd 2.0

        # Row a: slow pair, body on the upper vss rail
        slow_device $slowsense $vss_high slowtail [dict get $nets slow_drain] \
            [dict get $gates [dict get $nets slow_pair]] 1.0

        # vss spine to channel low
        set x [expr {$centre - 5.0}]
        wire metal2 vss [expr {$x - 0.2}] [expr {$vss_low - 0.2}] \
            [expr {$x + 0.2}] [expr {$vss_high + 0.2}]
        foreach y [list $vss_low $vss_high] {
            via1 vss $x [expr {$y - 0.13}] [expr {$y + 0.13}]
        }
        stub low vss $x [track_y low vss]
    }
    set flip 0

    # Clamp
    set source [stripe $clamp 0]
    set drain [stripe $clamp 1]
    body_bridge $clamp $source
    stub low vss $source [end_via $clamp vss $source]
    stub low trim $drain [end_via $clamp trim $drain]
    gate_bar $clamp $off_x
    stub low off $off_x [gate_via $clamp off $off_x]

    # Supply switch, drain to channel high
    comb $cutslow [list [stripe $cutslow 1]] $vdd_y
    set x [expr {[ring_edge $cutslow right] + 0.6}]
    gate_bar $cutslow $x
    stub low off $x [gate_via $cutslow off $x]
    set x [stripe $cutslow 0]
    stub high slowtop $x [end_via $cutslow slowtop $x far]

    # Xtrim, source outside
    set source [stripe $trim 1]
    set drain [stripe $trim 0]
    body_bridge $trim $source
    stub low vss $source [end_via $trim vss $source]
    stub low cmc $drain [end_via $trim cmc $drain]
    gate_bar $trim
    set trim_x [expr {($source + $drain) / 2.0}]
    stub low trim $trim_x [gate_via $trim trim $trim_x]

    # Sense array heads
    # Dummies tied to the ring at both ends, the chains' links, then fbp and fbn out over
    # the dummies' heads, up to metal3 and out to the edge pads
    set xs [dict get $array strips]
    set bottom [dict get $array bottom]
    set top [dict get $array top]
    set head_levels [dict create \
        bottom [lmap dy {0.45 0.95 1.45} {expr {[lindex $bottom 0] + $dy}}] \
        top [lmap dy {0.45 0.95} {expr {[lindex $top 1] - $dy}}]]
    foreach index [lsearch -all $strips D] {
        set x [lindex $xs $index]
        set edge [expr {$x < $centre ? $ax1 : $ax2}]
        foreach head [list $bottom $top] {
            set yc [expr {([lindex $head 0] + [lindex $head 1]) / 2.0}]
            draw::rect locali [expr {min($x, $edge) - 0.085}] [expr {$yc - 0.3}] \
                [expr {max($x, $edge) + 0.085}] [expr {$yc + 0.3}]
        }
    }
    set count 0
    foreach {end level members} $links {
        set y [lindex [dict get $head_levels $end] [expr {$level - 1}]]
        set net [expr {$end eq "bottom" && $level == 3 ? "cms" : "link$count"}]
        incr count
        foreach index $members {
            via1 $net [lindex $xs $index] [expr {$y - 0.13}] [expr {$y + 0.13}]
        }
        wire metal2 $net [expr {[lindex $xs [lindex $members 0]] - 0.16}] [expr {$y - 0.16}] \
            [expr {[lindex $xs [lindex $members end]] + 0.16}] [expr {$y + 0.16}]
    }

    set feed_y [lindex [dict get $head_levels bottom] 0]
    set pin_y [expr {round($feed_y * 2.0) / 2.0}]
    foreach side {0 1} net {fbp fbn} {
        set flip $side
        set strip [lindex $xs 1]
        set dummy [lindex $xs 0]
        via1 $net $strip [expr {$feed_y - 0.13}] [expr {$feed_y + 0.13}]
        wire metal2 $net [expr {$dummy - 0.3}] [expr {$feed_y - 0.16}] \
            [expr {$strip + 0.16}] [expr {$feed_y + 0.16}]
        via2 $net $dummy $feed_y
        wire metal3 $net 1.0 [expr {$pin_y - 0.5}] [expr {$dummy + 0.3}] [expr {$pin_y + 0.5}]
        wire metal3 $net [expr {$dummy - 0.3}] [expr {min($pin_y, $feed_y) - 0.3}] \
            [expr {$dummy + 0.3}] [expr {max($pin_y, $feed_y) + 0.3}]
        pin $net 1.0 $pin_y
    }
    set flip 0

    # cms up the centre line
    stub low cms $centre [lindex [dict get $head_levels bottom] 2]

    # Isolation resistor
    # cms on the left outer strip's foot and cmslow on the right one's, the strips of
    # each half joined at their heads and the inner feet joined under the sense array
    lassign [dict get $isolate strips] outer inner_strip
    set foot [expr {$isolate_y + 1.6475}]
    set head [expr {$isolate_y + $isolate_height - 1.6475}]
    foreach side {0 1} net {cms cmslow} channel {low high} {
        set flip $side
        rect metal1 [expr {$outer - 0.16}] [expr {$foot - 0.6}] \
            [expr {$outer + 0.16}] [expr {$foot + 0.6}]
        via1 $net $outer [expr {$foot - 0.13}] [expr {$foot + 0.13}]
        stub $channel $net $outer $foot
        rect metal1 [expr {$outer - 0.125}] [expr {$head - 0.6}] \
            [expr {$inner_strip + 0.125}] [expr {$head + 0.6}]
    }
    set flip 0
    draw::rect metal1 [expr {$inner_strip - 0.125}] [expr {$foot - 0.2}] \
        [expr {$width - $inner_strip + 0.125}] [expr {$foot + 0.2}]

    # vbt down the centre line
    set top_y [expr {$height - 1.0}]
    pin vbt $centre $top_y
    via2 vbt $centre $top_y
    stub low vbt $centre $top_y

    # Sense MIMs
    # One on each side of the centre column above channel low, the bottom plates (cms)
    # joined across the column on metal3 and reached from channel low there. The top
    # plates come down on metal4 to the fbp and fbn metal3.
    set cap [size csense w]
    set plate [expr {$cap + 1.86}]
    set mim_y [expr {$channel_top + 0.8}]
    set mim_x [expr {$centre - 2.2 - $plate}]
    set left [mim xcsensep $cap $mim_x $mim_y 0] ;# Xcsensep, mirrored by Xcsensen
    mim xcsensen $cap [expr {$width - $mim_x - $plate}] $mim_y 1 ;# Xcsensen
    wire metal3 cms [expr {$mim_x + $plate - 0.1}] [expr {$mim_y + 0.6}] \
        [expr {$width - $mim_x - $plate + 0.1}] [expr {$mim_y + 2.2}]
    lassign [dict get $left top] tx1 ty1 tx2 ty2
    foreach side {0 1} net {fbp fbn} {
        set flip $side
        set x [expr {$centre - 1.2}]
        via2 cms $x [expr {$mim_y + 1.4}]
        stub low cms $x [expr {$mim_y + 1.4}]
        set x [expr {[lindex $xs 0] - 0.8}]
        rect metal4 [expr {$x - 0.6}] [expr {$pin_y - 0.5}] [expr {$x + 0.6}] [expr {$ty1 + 1.0}]
        via3 $net $x $pin_y
    }
    set flip 0

    # Cslow in the right half's upper corner, its bottom plate on a tab down to the
    # upper vss rail, clear of the capacitor itself
    set cap [size cslow w]
    set plate [expr {$cap + 1.86}]
    set slow_x [expr {$width - 3.0 - $plate}]
    set slow_y [expr {$vss_high + $rail / 2.0}]
    if {$slow_y + $cap + 0.4 > $height - 0.5} {
        error "Cslow does not fit under the top edge"
    }
    if {$slow_x + 0.4 < $centre + 2.0} {
        error "Cslow reaches the centre column"
    }
    set slow [mim xcslow $cap $slow_x $slow_y 0] ;# Xcslow, schematic size
    lassign [dict get $slow plate] px1 py1 px2 py2
    wire metal3 vss $px1 [expr {$vss_high - 0.5}] [expr {$px1 + 3.0}] $py1
    foreach x [list [expr {$px1 + 0.5}] [expr {$px1 + 1.5}] [expr {$px1 + 2.5}]] {
        via1 vss $x [expr {$vss_high - 0.13}] [expr {$vss_high + 0.13}]
        via2 vss $x $vss_high
    }

    # trim riser to Cslow's top plate
    set y1 [landing low trim $trim_x]
    set y2 [landing high trim $trim_x]
    wire metal3 trim [expr {$trim_x - 0.3}] $y1 [expr {$trim_x + 0.3}] $y2
    lassign [dict get $slow top] tx1 ty1 tx2 ty2
    via3 trim $trim_x $y2
    rect metal4 [expr {$trim_x - 0.5}] $y2 [expr {$trim_x + 0.5}] [expr {$ty1 + 1.0}]

    # off pad and riser
    set y [landing low off $off_x]
    wire metal3 off [expr {$off_x - 0.3}] $y [expr {$off_x + 0.3}] $top_y
    pin off $off_x $top_y

    # cmc pad beside the centre line
    set cmc_x [expr {$centre + 2.0}]
    set y [landing low cmc $cmc_x]
    wire metal3 cmc [expr {$cmc_x - 0.3}] 1.0 [expr {$cmc_x + 0.3}] $y
    pin cmc $cmc_x 1.0

    # slowtail risers, mirrored
    set y1 [track_y low slowtail]
    set y2 [track_y high slowtail]
    set x [free_x slowtail [stripe $slowtail 1] 0.05 [list \
        [list metal2 0.3 [expr {$y1 - 0.3}] [expr {$y1 + 0.3}]] \
        [list metal2 0.3 [expr {$y2 - 0.3}] [expr {$y2 + 0.3}]] \
        [list metal3 0.3 [expr {$y1 - 0.3}] [expr {$y2 + 0.3}]]] 1]
    foreach side {0 1} {
        set flip $side
        landing low slowtail $x
        landing high slowtail $x
        wire metal3 slowtail [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }
    set flip 0

    # vcm pad and riser
    lassign [dict get $slowsense ring] rx1 ry1 rx2 ry2
    set y1 [track_y low vcm]
    set y2 [track_y high vcm]
    set vcm_x [free_x vcm [expr {round($rx1 + $rx2) / 2.0}] 0.5 [list \
        [list metal2 0.3 [expr {$y1 - 0.3}] [expr {$y1 + 0.3}]] \
        [list metal2 0.3 [expr {$y2 - 0.3}] [expr {$y2 + 0.3}]] \
        [list metal3 0.3 [expr {$y1 - 0.3}] $top_y] \
        [list metal3 1.0 [expr {$top_y - 1.0}] [expr {$top_y + 1.0}]]]]
    landing low vcm $vcm_x
    landing high vcm $vcm_x
    wire metal3 vcm [expr {$vcm_x - 0.3}] $y1 [expr {$vcm_x + 0.3}] $top_y
    pin vcm $vcm_x $top_y

    # Supply pads, mirrored
    set boxes {}
    foreach y [list $vss_low $vdd_y $vss_high] {
        foreach layer {metal2 metal3} {
            lappend boxes [list $layer 2.0 [expr {$y - $rail / 2.0}] [expr {$y + $rail / 2.0}]]
        }
    }
    set pad_x [free_x supply [expr {$vcm_x + 4.0}] 0.5 $boxes 1]
    foreach side {0 1} {
        set flip $side
        power_pad vss $pad_x $vss_low
        power_pad vdd $pad_x $vdd_y
    }
    set flip 0
    power_pad vss $pad_x $vss_high

    check_shapes
    draw_tracks

    select clear
    box values 0 0 0 0
    save pg_cmfb
    writeall force pg_cmfb {*}[cellname list children pg_cmfb]

    set region [dict create width $width height $height \
        fbp [list 1.0 $pin_y] fbn [list [expr {$width - 1.0}] $pin_y] \
        cmc [list $cmc_x 1.0] vbt [list $centre $top_y] \
        vcm [list $vcm_x $top_y] off [list $off_x $top_y] \
        vdd [list [list $pad_x $vdd_y] [list [expr {$width - $pad_x}] $vdd_y]] \
        vss [list [list $pad_x $vss_low] [list [expr {$width - $pad_x}] $vss_low] \
            [list $pad_x $vss_high]]]
    return [round_all $region]
}

# Every number in a nested list on the 5 nm grid
proc cmfb::round_all {value} {
    if {[string is double -strict $value]} {
        return [expr {round($value * 200.0) / 200.0}]
    }
    if {[llength $value] == 1} {
        return $value
    }
    return [lmap item $value {round_all $item}]
}
