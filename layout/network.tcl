# Gain network region (cell pg_network): res_high_po string, tap mux and shunt switches

source [file join [file dirname [info script]] draw.tcl]

namespace eval pg_network {
    # Wiring: metal1 tracks run along x in the channels between device rows, metal2
    # stubs run along y from a device terminal to its net's track. Rows are numbered
    # from the bottom and channel k lies below row k.
    variable track_width 0.30
    variable track_pitch 0.60
    variable edge_margin 0.25
    variable shift_step 0.45

    # Resistor units: top (first) node, bottom (second) node
    variable resistors {
        xr1 {in s1a}    xr2 {s1a s1b}   xr3 {s1b t3}    xr4 {s1a t3}
        xr5 {t3 s2a}    xr6 {s2a t2}    xr7 {s2a t2}    xr8 {s2a t2}
        xr9 {t2 s3a}    xr10 {s3a t1}
        xr11 {t1 s4a}   xr12 {s4a s4b}  xr13 {s4b t0}   xr14 {s4b t0}
        xr15 {t0 s5a}   xr16 {s5a s5b}  xr17 {s5b s5c}  xr18 {s5c s5d}
        xr19 {s5d s5e}  xr20 {s5e s5f}  xr21 {s5f s5g}  xr22 {s5g fb}
        xr23 {s5g fb}
        xr24 {x a1}     xr25 {a1 a2}    xr26 {a2 a3}
        xr27 {x b1}     xr28 {b1 b2}    xr29 {b2 b3}    xr30 {b1 b3}
    }

    # Array order (schematic instance names), bottom row first. Rows 0 and 2 are point
    # reflections of each other and row 1 is its own mirror, so each segment's units
    # pair up about the centre. The two odd units (xr18 of t0-fb, xr25 of shunt A) take
    # the centre pair.
    variable array_rows {
        {xr15 xr9  xr2  xr17 xr28 xr24 xr20 xr11 xr7  xr22}
        {xr13 xr27 xr1  xr5  xr18 xr25 xr6  xr4  xr30 xr14}
        {xr23 xr8  xr12 xr21 xr26 xr29 xr19 xr3  xr10 xr16}
    }

    # Head stub x, in steps of shift_step from the unit's centre: top head, bottom head.
    # A stub that runs past a row to a farther channel takes a step of its own, and the
    # heads it passes step aside.
    variable head_shifts {
        xr15 {0 0}   xr9 {0 0}   xr2 {0 0}   xr17 {0 0}   xr28 {0 0}
        xr24 {0 0}   xr20 {0 0}  xr11 {0 0}  xr7 {0 -1}   xr22 {0 0}
        xr13 {0 0}   xr27 {0 -1} xr1 {0 0}   xr5 {0 -1}   xr18 {-1 0}
        xr25 {-1 1}  xr6 {-1 1}  xr4 {-1 0}  xr30 {1 0}   xr14 {-1 -1}
        xr23 {-1 1}  xr8 {1 -2}  xr12 {-1 1} xr21 {1 -1}  xr26 {1 -1}
        xr29 {-2 -1} xr19 {0 -2} xr3 {1 0}   xr10 {-2 2}  xr16 {1 -2}
    }

    # Mux nfets (schematic instance names), turned by 90 degrees: name, w per finger,
    # fingers, column, row, source, drain, gate, then the source and drain stub x in
    # steps of shift_step from the device's centre. xsbn is drawn as two halves of 12
    # fingers, which the extraction merges back into one device.
    variable mux_nfets {
        xm0n 10 18 0 0 t0 lower code0_b 1 -1
        xm1n 10 18 0 1 t1 lower code0 2 1
        xm2n 10 18 0 2 t2 upper code0_b -2 2
        xm3n 10 18 1 0 t3 upper code0 1 -1
        xm4n 10 18 1 1 lower x code1_b 2 -2
        xm5n 10 18 1 2 upper x code1 -1 -2
        xsbn_a 10 12 2 0 vcm b3 code1_b 1 -1
        xsan 10 12 2 1 vcm a3 code0_b 1 2
        xsbn_b 10 12 2 2 vcm b3 code1_b 1 -1
    }

    # Top row (schematic instance names), left to right: name, device, w, l, source,
    # drain, gate, flipped, centre x. A flipped device takes source and drain up and its
    # gate down. Every stripe keeps at least 0.6 um clear of the gate stubs rising from
    # the mux row below.
    variable top_devices {
        xm0p sky130_fd_pr__pfet_01v8_lvt 4.8 0.35 t0 lower code0 0 81.0
        xm1p sky130_fd_pr__pfet_01v8_lvt 4.8 0.35 t1 lower code0_b 0 83.4
        xm2p sky130_fd_pr__pfet_01v8_lvt 4.8 0.35 t2 upper code0 0 85.8
        xm3p sky130_fd_pr__pfet_01v8_lvt 4.8 0.35 t3 upper code0_b 0 88.2
        xm4p sky130_fd_pr__pfet_01v8_lvt 4.8 0.35 lower x code1 0 90.6
        xm5p sky130_fd_pr__pfet_01v8_lvt 4.8 0.35 upper x code1_b 0 94.1
        xsbp sky130_fd_pr__pfet_01v8_lvt 6.4 0.35 vcm b3 code1 0 96.5
        xsap sky130_fd_pr__pfet_01v8_lvt 3.2 0.35 vcm a3 code0 0 98.9
        xinv0p sky130_fd_pr__pfet_01v8 2 0.15 vdd code0_b code0 1 101.3
        xinv1p sky130_fd_pr__pfet_01v8 2 0.15 vdd code1_b code1 1 103.7
        xinv0n sky130_fd_pr__nfet_01v8 1 0.15 vss code0_b code0 0 107.7
        xinv1n sky130_fd_pr__nfet_01v8 1 0.15 vss code1_b code1 0 110.1
    }

    # Tracks: net, then channel and level pairs, level 0 at the bottom of its channel.
    # Resistor heads and mux stripes land in the net's first channel. vss in channel 0
    # and vdd in channel 4 are the supply rails.
    variable tracks {
        vss     {0 rail 3 4 4 3}
        vdd     {4 rail}
        in      {2 0}
        fb      {0 1 1 0}
        x       {2 3 3 6}
        vcm     {2 0 1 0 3 1}
        t0      {1 1 3 1}
        t1      {1 0 3 7}
        t2      {1 2 3 2}
        t3      {2 0 3 5}
        lower   {2 1 3 11}
        upper   {2 2 3 1}
        code0   {1 1 2 5 3 0 4 1}
        code0_b {1 3 2 7 3 10 4 2}
        code1   {3 3 4 0}
        code1_b {1 0 2 5 3 2 4 4}
        s1a     {1 5}
        s1b     {0 4}
        s2a     {1 4}
        s3a     {0 2}
        s4a     {0 3}
        s4b     {2 2}
        s5a     {0 0}
        s5b     {1 6}
        s5c     {0 5}
        s5d     {2 5}
        s5e     {1 0}
        s5f     {0 6}
        s5g     {2 1}
        a1      {0 5}
        a2      {1 0}
        a3      {2 4 3 8}
        b1      {1 3}
        b2      {0 7}
        b3      {2 6 3 9}
    }

    # Track levels in each channel, bottom channel first. Channels 1 and 2 get the same
    # height, so the outer resistor rows lie symmetrically about the middle one.
    variable channel_levels {8 8 8 12 5}

    # Risers on metal2 between two channels of one net: net, lower channel, upper
    # channel, x
    variable risers {
        vss 0 3 58.95      vss 3 4 84.9
        fb 0 1 34.7
        t0 1 3 48.45       t1 1 3 71.1        t2 1 3 51.65       t3 2 3 65.05
        x 2 3 69.3         a3 2 3 75.05       b3 2 3 77.1
        lower 2 3 90.35    upper 2 3 92.05
        code0 1 2 86.7     code0 2 3 51.15    code0 3 4 54.35
        code0_b 1 2 93.6   code0_b 2 3 94.85  code0_b 3 4 92.75
        code1 3 4 55.55
        code1_b 1 2 99.8   code1_b 2 3 101.75 code1_b 3 4 102.5
        vcm 1 2 115.75     vcm 2 3 105.85
    }

    # Signal pads on the left and right edges: net, centre x, centre y, channel of the
    # track it joins
    variable pins {
        in    1.0   36.5 2
        fb    1.0   19.5 1
        code0 1.0   54.0 3
        code1 1.0   70.0 4
        x     119.5 38.5 2
        vcm   119.5 19.5 1
    }

    # Supply pads on the top and bottom rails
    variable supply_x {20.5 60.5 98.5}

    # Half heights of the resistor rows (the mux nfet rows match them); the top row's
    # follows its tallest n-well
    variable row_half {5.975 5.975 5.975 0}
}

# Drawing primitives, in microns

interp alias {} pg_network::um {} draw::um
interp alias {} pg_network::rect {} draw::rect

proc pg_network::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pg_network::via1 {x y} {
    square via1 $x $y 0.13
}

# mcon and via1 stacked on a tap ring
proc pg_network::tap_via {x y} {
    square mcon $x $y 0.085
    square metal1 $x $y 0.16
    via1 $x $y
}

proc pg_network::place {name device params cx cy turn} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set turn [expr {(($turn ? 90 : 0) - [instance list orientation $name] + 360) % 360}]
    if {$turn != 0} {
        rotate $turn
    }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# A metal2 stub at x from a row's contacts (offsets from the row's centre) to its
# net's track in a channel. The channel "home" is the net's first channel.
proc pg_network::add_stub {stubs_name net row vias x channel {kind plain}} {
    variable tracks
    upvar $stubs_name stubs
    if {$channel eq "home"} {
        set channel [lindex [dict get $tracks $net] 0]
    }
    lappend stubs [dict create net $net row $row vias $vias x $x channel $channel kind $kind]
}

proc draw_pg_network {} {
    namespace upvar pg_network resistors resistors array_rows array_rows \
        head_shifts head_shifts mux_nfets mux_nfets top_devices top_devices \
        tracks tracks channel_levels channel_levels risers risers pins pins \
        supply_x supply_x track_width track_width track_pitch track_pitch \
        edge_margin edge_margin shift_step step row_half row_half
    set saved_units [units]
    units microns

    draw::fresh pg_network

    # Floorplan along x
    set unit_pitch 6.21
    set array_x [expr {2.6 + 37.85}]
    set array_right [expr {$array_x + 37.85}]
    set column_x {}
    for {set column 0} {$column < 3} {incr column} {
        lappend column_x [expr {$array_right + 1.0 + 6.05 + $column * 13.1}]
    }
    set mux_right [expr {[lindex $column_x end] + 6.05}]
    set width [expr {ceil(($mux_right + 2.8) * 2.0) / 2.0}]
    set top_row 3
    set top_channel 4

    set well_half 0
    foreach {name device w l source drain gate flipped x} $top_devices {
        if {[string match *pfet* $device]} {
            set well_half [expr {max($well_half, $w / 2.0 + 1.095)}]
        }
    }
    lset row_half $top_row [expr {$well_half + 0.005}]

    # Floorplan along y
    set rail 1.0
    set y [expr {0.5 + $rail + 0.3}]
    set channel_y {}
    set row_y {}
    for {set channel 0} {$channel <= $top_channel} {incr channel} {
        if {$channel > 0} { set y [expr {$y + $edge_margin}] }
        lappend channel_y $y
        set y [expr {$y + [lindex $channel_levels $channel] * $track_pitch}]
        if {$channel < $top_channel} {
            set y [expr {$y + $edge_margin}]
            set half [lindex $row_half $channel]
            lappend row_y [expr {$y + $half}]
            set y [expr {$y + 2 * $half}]
        }
    }
    set height [expr {ceil(($y + 0.3 + $rail + 0.5) * 2.0) / 2.0}]
    set vss_y 1.0
    set vdd_y [expr {$height - 1.0}]

    # Track heights
    set track_y [dict create]
    dict for {net pairs} $tracks {
        foreach {channel level} $pairs {
            switch -- $level {
                rail { set level_y [expr {$net eq "vss" ? $vss_y : $vdd_y}] }
                default {
                    set level_y [expr {[lindex $channel_y $channel] + ($level + 0.5) * $track_pitch}]
                }
            }
            dict set track_y [list $net $channel] $level_y
        }
    }

    # Resistor heads: top and bottom of every unit, dummies at both row ends. The
    # generator puts the end contacts 4.06 um and the ring 5.71 um from a unit's centre.
    set stubs {}
    foreach row {0 1 2} names $array_rows {
        set slots [concat dummy $names dummy]
        for {set j 0} {$j < 12} {incr j} {
            set name [lindex $slots $j]
            set unit_x [expr {$array_x + ($j - 5.5) * $unit_pitch}]
            if {$name eq "dummy"} {
                pg_network::add_stub stubs vss $row {4.06} $unit_x 0
                pg_network::add_stub stubs vss $row {-4.06} $unit_x 0
            } else {
                lassign [dict get $resistors $name] top bottom
                lassign [dict get $head_shifts $name] top_shift bottom_shift
                pg_network::add_stub stubs $top $row {4.06} \
                    [expr {$unit_x + $top_shift * $step}] home
                pg_network::add_stub stubs $bottom $row {-4.06} \
                    [expr {$unit_x + $bottom_shift * $step}] home
            }
        }
        # Row guard ring to vss, under the left dummy
        pg_network::add_stub stubs vss $row {-5.71} \
            [expr {$array_x - 5.5 * $unit_pitch}] 0 tap
    }

    # Mux nfets: stripes along x, gates brought out at the finger ends. Stripes are
    # 0.48 um apart, the gate straps lie 0.275 um past the fingers and the ring 0.57 um
    # past the outer stripes.
    foreach {name fw nf column row source drain gate source_shift drain_shift} $mux_nfets {
        set cx [lindex $column_x $column]
        set half [expr {$fw / 2.0}]
        set even {}
        set odd {}
        for {set i 0} {$i <= $nf} {incr i} {
            set dy [expr {($i - $nf / 2.0) * 0.48}]
            if {$i % 2 == 0} { lappend even $dy } else { lappend odd $dy }
        }
        pg_network::add_stub stubs $source $row $even \
            [expr {$cx + $source_shift * $step}] home wide
        pg_network::add_stub stubs $drain $row $odd \
            [expr {$cx + $drain_shift * $step}] home wide
        set top_finger [expr {($nf - 1) / 2.0 * 0.48}]
        pg_network::add_stub stubs $gate $row [list [expr {$top_finger - 0.1}]] \
            [expr {$cx - $half - 0.275}] [expr {$row + 1}] tall
        set ring [expr {$nf / 2.0 * 0.48 + 0.57}]
        pg_network::add_stub stubs vss $row [list [expr {-$ring}]] $cx 0 tap
    }

    # Top row: pfets in one n-well, then the inverter nfets. Gate contacts start
    # 0.205 um (pfet) or 0.16 um (nfet) past the diffusion, and the ring lies 0.83 um
    # or 0.785 um past it.
    foreach {name device w l source drain gate flipped x} $top_devices {
        set is_pfet [string match *pfet* $device]
        set stripe [expr {$l > 0.2 ? 0.32 : 0.22}]
        set half [expr {$w / 2.0}]
        set pad [expr {$is_pfet ? 0.205 : 0.16}]
        set ring [expr {$half + ($is_pfet ? 0.83 : 0.785)}]
        set sign [expr {$flipped ? -1 : 1}]
        set stripe_dy [expr {-$sign * ($half - 0.2)}]
        set stripe_channel [expr {$flipped ? $top_channel : $top_row}]
        set gate_dy [expr {$sign * ($half + $pad + 0.16)}]
        set gate_channel [expr {$flipped ? $top_row : $top_channel}]
        foreach net [list $source $drain] offset [list -$stripe $stripe] {
            pg_network::add_stub stubs $net $top_row [list $stripe_dy] \
                [expr {$x + $offset}] $stripe_channel tall
        }
        pg_network::add_stub stubs $gate $top_row [list $gate_dy] $x $gate_channel gate
        pg_network::add_stub stubs [expr {$is_pfet ? "vdd" : "vss"}] $top_row [list $ring] \
            [expr {$x + 0.75}] $top_channel tap
    }

    # Track ends: the outermost stub, riser or pad on each track
    set track_xs [dict create]
    foreach stub $stubs {
        dict lappend track_xs [list [dict get $stub net] [dict get $stub channel]] [dict get $stub x]
    }
    foreach {net low high x} $risers {
        dict lappend track_xs [list $net $low] $x
        dict lappend track_xs [list $net $high] $x
    }
    foreach {net pad_x pad_y channel} $pins {
        dict lappend track_xs [list $net $channel] $pad_x
    }

    # Resistor rows, units in the order of array_rows
    foreach row {0 1 2} {
        pg_network::place rows$row sky130_fd_pr__res_high_po_5p73 \
            {w 5.73 l 6.13 nx 12 m 1 guard 1} $array_x [lindex $row_y $row] 0
    }

    # Mux nfets, with poly bars and metal1 straps joining the gate contacts at both ends
    foreach {name fw nf column row source drain gate source_shift drain_shift} $mux_nfets {
        set cx [lindex $column_x $column]
        set cy [lindex $row_y $row]
        pg_network::place $name sky130_fd_pr__nfet_01v8_lvt \
            [list w $fw l 0.15 nf $nf guard 1] $cx $cy 1
        set half [expr {$fw / 2.0}]
        set top_finger [expr {($nf - 1) / 2.0 * 0.48}]
        foreach side {-1 1} {
            set x1 [expr {$cx + $side * ($half + 0.11)}]
            set x2 [expr {$cx + $side * ($half + 0.44)}]
            pg_network::rect poly [expr {min($x1, $x2)}] [expr {$cy - $top_finger - 0.165}] \
                [expr {max($x1, $x2)}] [expr {$cy + $top_finger + 0.165}]
            set x1 [expr {$cx + $side * ($half + 0.16)}]
            set x2 [expr {$cx + $side * ($half + 0.39)}]
            pg_network::rect metal1 [expr {min($x1, $x2)}] [expr {$cy - $top_finger - 0.145}] \
                [expr {max($x1, $x2)}] [expr {$cy + $top_finger + 0.145}]
        }
    }

    # Top row devices and their shared n-well
    set cy [lindex $row_y $top_row]
    set well_left {}
    set well_right {}
    foreach {name device w l source drain gate flipped x} $top_devices {
        pg_network::place $name $device [list w $w l $l nf 1 guard 1] $x $cy 0
        if {[string match *pfet* $device]} {
            if {$well_left eq ""} { set well_left [expr {$x - 1.155}] }
            set well_right [expr {$x + 1.155}]
        }
    }
    pg_network::rect nwell $well_left [expr {$cy - $well_half}] $well_right [expr {$cy + $well_half}]
    foreach {name device w l source drain gate flipped x} $top_devices {
        set is_pfet [string match *pfet* $device]
        set half [expr {$w / 2.0}]
        set pad [expr {$is_pfet ? 0.205 : 0.16}]
        pg_network::rect metal1 [expr {$x - 0.16}] [expr {$cy - $half - $pad - 0.32}] \
            [expr {$x + 0.16}] [expr {$cy - $half - $pad}]
        pg_network::rect metal1 [expr {$x - 0.16}] [expr {$cy + $half + $pad}] \
            [expr {$x + 0.16}] [expr {$cy + $half + $pad + 0.32}]
    }

    # Stubs and their vias
    foreach stub $stubs {
        set x [dict get $stub x]
        set cy [lindex $row_y [dict get $stub row]]
        set level_y [dict get $track_y [list [dict get $stub net] [dict get $stub channel]]]
        set stub_ys [list $level_y]
        foreach dy [dict get $stub vias] {
            set via_y [expr {$cy + $dy}]
            lappend stub_ys $via_y
            # A via on a 0.23 um stripe needs its own metal1 cover
            switch -- [dict get $stub kind] {
                tap { pg_network::tap_via $x $via_y }
                wide { pg_network::rect metal1 [expr {$x - 0.16}] [expr {$via_y - 0.13}] \
                           [expr {$x + 0.16}] [expr {$via_y + 0.13}] }
                tall { pg_network::rect metal1 [expr {$x - 0.13}] [expr {$via_y - 0.16}] \
                           [expr {$x + 0.13}] [expr {$via_y + 0.16}] }
            }
            pg_network::via1 $x $via_y
        }
        pg_network::via1 $x $level_y
        pg_network::rect metal2 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$stub_ys] - 0.16}] \
            [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$stub_ys] + 0.16}]
    }

    # Risers
    foreach {net low high x} $risers {
        set low_y [dict get $track_y [list $net $low]]
        set high_y [dict get $track_y [list $net $high]]
        pg_network::via1 $x $low_y
        pg_network::via1 $x $high_y
        pg_network::rect metal2 [expr {$x - 0.13}] [expr {$low_y - 0.16}] [expr {$x + 0.13}] \
            [expr {$high_y + 0.16}]
    }

    # Tracks and supply rails
    set half_track [expr {$track_width / 2.0}]
    dict for {key xs} $track_xs {
        if {$key eq {vss 0} || $key eq [list vdd $top_channel]} continue
        set level_y [dict get $track_y $key]
        pg_network::rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {$level_y - $half_track}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] \
            [expr {$level_y + $half_track}]
    }
    pg_network::rect metal1 0.5 [expr {$vss_y - $rail / 2}] [expr {$width - 0.5}] \
        [expr {$vss_y + $rail / 2}]
    pg_network::rect metal1 0.5 [expr {$vdd_y - $rail / 2}] [expr {$width - 0.5}] \
        [expr {$vdd_y + $rail / 2}]

    # Pin pads on metal3
    set pad_list {}
    foreach {net pad_x pad_y channel} $pins {
        set level_y [dict get $track_y [list $net $channel]]
        pg_network::via1 $pad_x $level_y
        pg_network::rect metal2 [expr {$pad_x - 0.3}] [expr {min($level_y, $pad_y) - 0.3}] \
            [expr {$pad_x + 0.3}] [expr {max($level_y, $pad_y) + 0.3}]
        pg_network::square via2 $pad_x $pad_y 0.16
        pg_network::square metal3 $pad_x $pad_y 1.0
        lappend pad_list $net $pad_x $pad_y
    }
    foreach pad_x $supply_x {
        foreach {net pad_y} [list vss $vss_y vdd $vdd_y] {
            pg_network::rect metal2 [expr {$pad_x - 1.8}] [expr {$pad_y - 0.4}] [expr {$pad_x + 1.8}] \
                [expr {$pad_y + 0.4}]
            for {set i -3} {$i <= 3} {incr i} {
                pg_network::via1 [expr {$pad_x + $i * 0.5}] $pad_y
                pg_network::square via2 [expr {$pad_x + $i * 0.5}] $pad_y 0.16
            }
            pg_network::rect metal3 [expr {$pad_x - 2.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 2.0}] \
                [expr {$pad_y + 1.0}]
            lappend pad_list $net $pad_x $pad_y
        }
    }

    # Labels and ports, in the schematic's order. A label sits off the via2 cuts so
    # that it lands on metal3 alone.
    set index 1
    foreach port {vdd vss vcm in fb x code0 code1} {
        foreach {net pad_x pad_y} $pad_list {
            if {$net ne $port} continue
            set label_x [pg_network::um [expr {$pad_x + 0.6}]]
            set label_y [pg_network::um [expr {$pad_y + 0.6}]]
            box values $label_x $label_y $label_x $label_y
            label $net FreeSans 0.1 0 0 0 c metal3
            port make $index
        }
        incr index
    }

    box values 0 0 0 0
    save pg_network
    writeall force pg_network {*}[cellname list children pg_network]
    units {*}$saved_units
    return [list $width $height]
}
