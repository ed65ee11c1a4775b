# The macro's LEF in an integrator's OpenROAD flow: sky130_fd_sc_hd buffers on its digital
# pins, every signal pin routed, vdd and vss on a power grid of the floorplan's own.
# Run from the project's root: openroad -exit -no_init -threads 2 layout/integrate.tcl
# MACRO names the macro (pinion_gain or pinion_gain_fd); MACRO_LEF and INTEGRATE_DIR override
# its abstract and the run folder.

set started [clock milliseconds]
set root [file normalize [file join [file dirname [info script]] ..]]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set macro [setting MACRO pinion_gain]
set lef [file normalize [setting MACRO_LEF [file join $root build layout $macro.lef]]]
set run [file normalize [setting INTEGRATE_DIR [file join $root build integrate $macro]]]

# Pins each macro must have, with the direction and use that the flow must read
set pin_tables {
    pinion_gain {
        vdd    {INOUT   POWER}
        vss    {INOUT   GROUND}
        vcm    {INPUT   ANALOG}
        in     {INPUT   ANALOG}
        out    {OUTPUT  ANALOG}
        code0  {INPUT   SIGNAL}
        code1  {INPUT   SIGNAL}
        en     {INPUT   SIGNAL}
    }
    pinion_gain_fd {
        vdd    {INOUT   POWER}
        vss    {INOUT   GROUND}
        vcm    {INPUT   ANALOG}
        inp    {INPUT   ANALOG}
        inn    {INPUT   ANALOG}
        outp   {OUTPUT  ANALOG}
        outn   {OUTPUT  ANALOG}
        code0  {INPUT   SIGNAL}
        code1  {INPUT   SIGNAL}
        en     {INPUT   SIGNAL}
    }
}
set buffered {code0 code1 en}
set buffer sky130_fd_sc_hd__buf_2
set supplies {vdd VDD vss VSS}

set problems {}
set summary {}

proc problem {text} {
    lappend ::problems $text
    puts "integrate: $text"
}

# The verdict, always the last line printed
proc finish {} {
    set seconds [expr {([clock milliseconds] - $::started) / 1000.0}]
    foreach line $::summary {
        puts "integrate: $line"
    }
    if {[llength $::problems] == 0} {
        puts [format "INTEGRATE PASS: %s; %.0f s" [join $::summary "; "] $seconds]
        exit 0
    }
    puts [format "INTEGRATE FAIL: %s; %.0f s" [join $::problems "; "] $seconds]
    exit 1
}

# Vias from the grid's own net onto one supply pin of the placed macro
proc vias_on {instance pin} {
    set iterm [$instance findITerm $pin]
    set net [$iterm getNet]
    if {$net eq "NULL"} {
        return 0
    }
    lassign [$instance getOrigin] x0 y0
    set count 0
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach shape [$mpin getGeometry] {
            set layer [$shape getTechLayer]
            set x1 [expr {$x0 + [$shape xMin]}]
            set y1 [expr {$y0 + [$shape yMin]}]
            set x2 [expr {$x0 + [$shape xMax]}]
            set y2 [expr {$y0 + [$shape yMax]}]
            foreach swire [$net getSWires] {
                foreach box [$swire getWires] {
                    if {![$box isVia]} continue
                    set via [$box getBlockVia]
                    if {$via eq "NULL"} {
                        set via [$box getTechVia]
                    }
                    if {[$via getBottomLayer] ne $layer} continue
                    if {[$box xMin] >= $x1 && [$box xMax] <= $x2
                        && [$box yMin] >= $y1 && [$box yMax] <= $y2} {
                        incr count
                    }
                }
            }
        }
    }
    return $count
}

set code [catch {
    if {![dict exists $pin_tables $macro]} {
        error "no pin table for a macro $macro"
    }
    set expected [dict get $pin_tables $macro]
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set, so the kit's sky130hd platform can't be found"
    }
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    foreach path [list $lef [file join $platform lef sky130_fd_sc_hd.tlef]] {
        if {![file exists $path]} {
            error "no $path"
        }
    }
    file delete -force $run
    file mkdir $run
    set_thread_count 2

    read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
    read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
    read_lef $lef
    set master [[ord::get_db] findMaster $macro]
    if {$master eq "NULL"} {
        error "$lef has no macro $macro"
    }

    # Each pin as the flow reads it
    set found [dict create]
    foreach term [$master getMTerms] {
        dict set found [$term getName] [list [$term getIoType] [$term getSigType]]
    }
    set read_well 0
    dict for {pin want} $expected {
        if {![dict exists $found $pin]} {
            problem "$pin is not a pin of $macro"
            continue
        }
        lassign [dict get $found $pin] direction use
        puts "integrate: pin $pin reads $direction $use"
        if {$direction ne [lindex $want 0] || $use ne [lindex $want 1]} {
            problem "$pin reads $direction $use, not [lindex $want 0] [lindex $want 1]"
        } else {
            incr read_well
        }
    }
    dict for {pin got} $found {
        if {![dict exists $expected $pin]} {
            problem "$macro has a pin $pin that is not in the pin table"
        }
    }
    lappend summary "$read_well of [dict size $expected] pins read with their direction and use"

    # An abstract whose ORIGIN is not 0 0 puts its pins away from where the GDS has them,
    # and the global router crashes on pins outside the die, so the run stops here.
    lassign [$master getOrigin] origin_x origin_y
    if {$origin_x != 0 || $origin_y != 0} {
        set unit [[[ord::get_db] getTech] getDbUnitsPerMicron]
        problem [format "the abstract's ORIGIN is %.3f %.3f, not 0 0" \
            [expr {$origin_x / double($unit)}] [expr {$origin_y / double($unit)}]]
        finish
    }

    # Netlist of the floorplan: its own pins straight to the analog pins, and through a
    # buffer each to the digital ones. A pin that the macro lacks is left out, so that the
    # rest still runs.
    set signals [lmap pin [dict keys $expected] {
        if {![dict exists $found $pin] || [lindex [dict get $found $pin] 1] in {POWER GROUND}} {
            continue
        }
        set pin
    }]
    set netlist [file join $run tile.v]
    set file [open $netlist w]
    puts $file "module tile ([join $signals {, }]);"
    foreach pin $signals {
        puts $file "  [string tolower [lindex [dict get $found $pin] 0]] $pin;"
    }
    set connections {}
    foreach pin $signals {
        if {$pin in $buffered} {
            puts $file "  wire ${pin}_buffered;"
            puts $file "  $buffer ${pin}_buffer (.A($pin), .X(${pin}_buffered));"
            lappend connections ".$pin\(${pin}_buffered)"
        } else {
            lappend connections ".$pin\($pin)"
        }
    }
    puts $file "  $macro ip ([join $connections {, }]);"
    puts $file "endmodule"
    close $file
    read_verilog $netlist
    link_design tile

    # Floorplan: the macro with room on its left for the buffers
    set block [ord::get_db_block]
    set unit [$block getDbUnitsPerMicron]
    set width [expr {[$master getWidth] / double($unit)}]
    set height [expr {[$master getHeight] / double($unit)}]
    set macro_x 69.0
    set macro_y 43.52
    set die_width [expr {ceil($macro_x + $width + 40.0)}]
    set die_height [expr {ceil($macro_y + $height + 40.0)}]
    initialize_floorplan -site unithd -die_area [list 0 0 $die_width $die_height] \
        -core_area [list 10 10.88 [expr {$die_width - 10}] [expr {$die_height - 10.88}]]
    source [file join $platform make_tracks.tcl]
    set instance [$block findInst ip]
    $instance setOrigin [expr {round($macro_x * $unit)}] [expr {round($macro_y * $unit)}]
    $instance setPlacementStatus FIRM
    cut_rows -halo_width_x 2 -halo_width_y 2

    # Power grid as the platform draws it: met1 rails on the rows, met4 and met5 straps,
    # and vias from met5 onto the macro's met4 supply pins
    add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
    add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
    foreach {pin net} $supplies {
        if {[dict exists $found $pin]} {
            add_global_connection -net $net -inst_pattern {^ip$} -pin_pattern "^$pin\$" \
                -[string tolower [lindex [dict get $expected $pin] 1]]
        }
    }
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name grid -voltage_domains CORE -pins met5
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
    add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
    add_pdn_connect -grid grid -layers {met1 met4}
    add_pdn_connect -grid grid -layers {met4 met5}
    define_pdn_grid -name macro -voltage_domains CORE -macro -instances ip \
        -halo {2 2 2 2} -grid_over_boundary
    add_pdn_connect -grid macro -layers {met4 met5}
    pdngen

    # Both supplies on the grid: vias onto each pin, and every shape of the net connected
    foreach {pin net} $supplies {
        if {![dict exists $found $pin]} continue
        set count [vias_on $instance $pin]
        if {$count == 0} {
            problem "no via from $net lands on $pin"
        }
        if {[catch {check_power_grid -net $net -error_file [file join $run $net.rpt]}]} {
            problem "$net is not one connected grid with $pin on it ([file join $run $net.rpt])"
        } elseif {$count > 0} {
            lappend summary "$pin connected to $net by $count vias"
        }
    }

    # Signals
    place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 10 -min_distance 5
    global_placement -skip_initial_place -density 0.6
    detailed_placement
    set_routing_layers -signal met1-met5
    global_route
    detailed_route -output_drc [file join $run drc.rpt] -droute_end_iter 20
    set violations [detailed_route_num_drvs]
    if {$violations != 0} {
        problem "detailed routing left $violations violations ([file join $run drc.rpt])"
    } else {
        lappend summary "detailed routing with no violation"
    }

    # Every signal pin of the macro on a routed net
    set routed 0
    foreach iterm [$instance getITerms] {
        set pin [[$iterm getMTerm] getName]
        if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} continue
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getWire] eq "NULL"} {
            problem "$pin is not routed"
        } else {
            incr routed
        }
    }
    lappend summary "$routed signal pins routed"

    write_db [file join $run tile.odb]
    write_def [file join $run tile.def]
} message]
if {$code} {
    if {[regexp {^[A-Z]+-[0-9]+$} $message]} {
        set message "OpenROAD stopped with $message"
    }
    problem $message
}
finish
