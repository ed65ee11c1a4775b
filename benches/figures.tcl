#!/usr/bin/env tclsh
# Figures of one bench run, from the tables its deck wrote in $SIGNOFF_DIR.
# Usage: tclsh benches/figures.tcl BENCH [RUN_FOLDER]

source [file join [file dirname [info script]] measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc table {name ncols} {
    measure::read_table [file join $::folder $name] $ncols
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The operating point that an ac or noise run starts from must have the bias on:
# a self-biased block can solve at zero current, and the figures would be meaningless.
proc check_operating_point {} {
    set rows [table op.data 2]
    set supply_ma [lindex $rows 0 1]
    puts [format "operating point: supply %.4g mA" $supply_ma]
    if {$supply_ma < 0.3} {
        error "supply current $supply_ma mA at the operating point: the bias is off"
    }
}

proc bench_gain {} {
    check_operating_point
    figure error_db [measure::gain_error_db [table gain.data 6] [environment SIGNOFF_CODE]]
}

proc bench_bandwidth {} {
    check_operating_point
    figure f3db_mhz [measure::f3db_mhz [table bandwidth.data 6]]
}

proc loop_figures {points} {
    lassign [measure::phase_margin $points] pm crossover
    figure pm_deg $pm
    puts [format "crossover: %.4g MHz" [expr {$crossover/1e6}]]
}

proc bench_loop {} {
    check_operating_point
    loop_figures [measure::loop_gain [table loop_voltage.data 6] [table loop_current.data 3]]
}

# THD of the last four periods at 1 MHz, with the second and third harmonics as figures.
proc tone_distortion {rows} {
    lassign [measure::harmonic_levels $rows 1e6 4 3] second third
    figure hd2_dbc $second
    figure hd3_dbc $third
    figure thd_dbc [measure::thd_dbc $rows 1e6 4]
}

proc distortion_figures {} {
    check_operating_point
    tone_distortion [table thd.data 2]
}

proc bench_thd {} {
    distortion_figures
}

proc bench_noise {} {
    check_operating_point
    figure en_nv [measure::noise_nv [table noise.data 2]]
}

proc bench_power {} {
    set rows [table power.data 2]
    set tend [lindex $rows end 0]
    set current [measure::mean_between $rows [expr {$tend - 2e-6}] $tend]
    figure power_mw [expr {abs($current)*[environment SIGNOFF_VDD]*1e3}]
}

# Supply current with en low, over 10 us from 20 us after en falls through half the supply.
# A current that still moves across that window by more than 5%, or by more than 1 nA where
# that is more, has not settled and fails. A 1 nA drift is a thousandth of the row's limit.
proc bench_power_down {} {
    set rows [table power_down.data 4]
    set supply [measure::columns $rows {0 1}]
    set edge [measure::first_fall [measure::columns $rows {2 3}] [expr {[environment SIGNOFF_VDD]/2.0}]]
    if {$edge < 5e-6} {
        error [format "en falls at %.3g us, before the IP has run" [expr {$edge*1e6}]]
    }
    puts [format "en falls at %.4g us, supply %.4g uA before it" [expr {$edge*1e6}] \
        [expr {[measure::mean_between $supply [expr {$edge - 2e-6}] $edge]*1e6}]]
    foreach {from to} {0 1 1 5 5 20} {
        set mean [measure::mean_between $supply [expr {$edge + $from*1e-6}] [expr {$edge + $to*1e-6}]]
        puts [format "after the edge, %d to %d us: %.4g uA" $from $to [expr {$mean*1e6}]]
    }
    set current [measure::steady_mean $supply [expr {$edge + 20e-6}] [expr {$edge + 30e-6}] 0.05 1e-9]
    if {$current <= 0.0} {
        error [format "the supply current with en low is %.4g uA: the IP returns current to vdd" \
            [expr {$current*1e6}]]
    }
    figure current_ua [expr {$current*1e6}]
}

# The ten largest drain currents with en low, for the design notes; no row reads them. Devices
# in series each show the current of their path, so the list adds up to more than the supply.
proc bench_power_down_breakdown {} {
    array set supply [measure::read_printed [file join $::folder supply.txt]]
    if {![info exists supply(supply_ua)]} {
        error "supply.txt has no supply_ua"
    }
    set currents [measure::drain_currents [file join $::folder currents.txt]]
    puts [format "%d devices, supply %.4g uA" [expr {[llength $currents]/2}] $supply(supply_ua)]
    set rank 0
    foreach {device current} [measure::largest $currents 10] {
        incr rank
        puts [format "%2d  %-40s %9.4g uA" $rank [regsub {^xdut\.} $device ""] [expr {abs($current)*1e6}]]
        if {$rank == 1} {
            set top [expr {abs($current)*1e6}]
        }
    }
    figure supply_ua $supply(supply_ua)
    figure largest_ua $top
}

# Two starts: from a supply ramp that ends at 10 us, and from the zero-current state released
# at 15 us with the supply already up. A third run, held near the on state until 2 us, gives
# the reference current at this corner. Columns, each vector with its own time: bias supply
# current, the start-up node kick, the supply.
proc supply_current {rows} {
    set supply {}
    foreach row $rows {
        lappend supply [list [lindex $row 0] [expr {abs([lindex $row 1])}]]
    }
    return $supply
}

proc final_current {supply} {
    set tend [lindex $supply end 0]
    measure::mean_between $supply [expr {$tend - 1e-6}] $tend
}

# The bias is off below this supply current: the pull-up alone draws under 1 uA.
set bias_on_current 5e-6

proc startup_reference {} {
    set reference [final_current [supply_current [table startup_on.data 6]]]
    puts [format "on state: supply %.4g uA" [expr {$reference*1e6}]]
    if {$reference < $::bias_on_current} {
        error "the on-state run ended with the bias off, so there is no reference current"
    }
    return $reference
}

# Bias settling of one start, whose rows begin with the bias supply current, kick and the
# supply. Returns {started seconds}: started is 0 when the bias ended away from its on-state
# current or kick stayed high.
proc bias_start {name rows t_ref reference} {
    set supply [supply_current $rows]
    set final [final_current $supply]
    set kick [lindex $rows end 3]
    set vdd [lindex $rows end 5]
    puts [format "%s: final %.4g uA (on state %.4g), kick %.3g V of %.3g V" \
        $name [expr {$final*1e6}] [expr {$reference*1e6}] $kick $vdd]
    if {abs($final - $reference) > 0.1*$reference || $kick > $vdd/2.0} {
        return {0 {}}
    }
    list 1 [lindex [measure::settle_time $supply $t_ref 0.05] 0]
}

proc bench_startup {} {
    set reference [startup_reference]
    foreach {name t_ref} {startup_ramp.data 10e-6 startup_zero.data 15e-6} {
        lassign [bias_start $name [table $name 6] $t_ref $reference] started seconds
        if {$started} {
            figure settle_us [expr {$seconds*1e6}]
        } else {
            figure settle_us 999
        }
    }
}

# Wake-up: the outputs agree within 1% of 0.8 Vpp, the woken copy is held off 20 us before
# its edge and runs 15 us past it, and the last 2 us of the run tell a copy that never wakes.
# The woken copy was off if it drew no more than the power-down limit that holds at every
# corner, 10 uA; one that never turned off draws near 0.85 mA.
set wake_rules {band 0.008 tail 2e-6 off_current 10e-6 before 20e-6 after 15e-6}

# Columns, each vector with its own time: both outputs, the woken copy's en, the woken and
# the always-on copy's supply currents. The tone is sized on the always-on copy at the
# operating point, which must have its bias on.
proc bench_wake_up {} {
    check_operating_point
    set rows [table wake_up.data 10]
    set threshold [expr {[environment SIGNOFF_VDD]/2.0}]
    lassign [measure::wake_time [measure::columns $rows {0 1 3 5 7}] $threshold $::wake_rules] \
        seconds edge current
    set end [lindex $rows end 0]
    set woken [measure::mean_between [measure::columns $rows {6 7}] [expr {$end - 2e-6}] $end]
    set on [measure::mean_between [measure::columns $rows {8 9}] [expr {$end - 2e-6}] $end]
    puts [format "en rises at %.4g us; woken copy %.4g uA before it" [expr {$edge*1e6}] [expr {$current*1e6}]]
    puts [format "at the end: woken copy %.4g mA, always-on copy %.4g mA" \
        [expr {abs($woken)*1e3}] [expr {abs($on)*1e3}]]
    figure wake_us [expr {$seconds*1e6}]
}

# en toggled during a supply ramp and left low: the supply current over 10 us from 20 us
# after the ramp ends. Columns, each with its own time: supply current, en, the supply.
proc bench_enable_ramp {} {
    set rows [measure::columns [table enable_ramp.data 6] {0 1 3 5}]
    lassign [measure::held_off_current $rows 20e-6 10e-6] current ramp_end peak
    puts [format "ramp ends at %.4g us; up to %.4g uA while en was high during it" \
        [expr {$ramp_end*1e6}] [expr {$peak*1e6}]]
    figure off_ua [expr {abs($current)*1e6}]
}

# Fully differential benches. Gains are taken from inp - inn to outp - outn.

proc bench_fd_gain {} {
    check_operating_point
    set rows [measure::combine_legs [table gain.data 12] 3 difference]
    foreach point [measure::ac_ratio $rows] {
        measure::non_inverting [lindex $point 1] "the differential gain"
    }
    figure error_db [measure::gain_error_db $rows [environment SIGNOFF_CODE]]
}

proc bench_fd_bandwidth {} {
    check_operating_point
    figure f3db_mhz [measure::f3db_mhz [measure::combine_legs [table bandwidth.data 12] 3 difference]]
}

proc fd_loop_figures {mode} {
    check_operating_point
    loop_figures [measure::fd_loop_gain [table loop_voltage.data 12] [table loop_current.data 6] $mode]
}

proc bench_fd_loop {} {
    fd_loop_figures differential
}

proc bench_fd_cmloop {} {
    fd_loop_figures common
}

# The CMFB path's phase lag at the common-mode crossover: from the sensed common mode of fbp
# and fbn to the sense node cms (non-inverting) and to the error amplifier's output cmc
# (inverting, with the integrating path's zero), each also as the single pole that would lag
# as much, a multiple of the crossover; then the amplifier's own pole and the integrating
# path's zero apart. For the design notes; no row reads it.
proc bench_fd_cmfb_poles {} {
    check_operating_point
    set points [measure::fd_loop_gain [table loop_voltage.data 12] [table loop_current.data 6] common]
    lassign [measure::phase_margin $points] pm crossover
    figure cm_crossover_mhz [expr {$crossover/1e6}]
    set sensed {}
    set sense {}
    set amplifier {}
    foreach row [table path.data 12] {
        lassign $row f fbp_re fbp_im - fbn_re fbn_im - cms_re cms_im - cmc_re cmc_im
        set common [list [expr {($fbp_re + $fbn_re)/2.0}] [expr {($fbp_im + $fbn_im)/2.0}]]
        lappend sense [list $f [measure::cdiv [list $cms_re $cms_im] $common]]
        lappend amplifier [list $f [measure::cdiv [list $cmc_re $cmc_im] $common]]
    }
    set sense_lag [measure::lag_at $sense $crossover 1]
    set path_lag [measure::lag_at $amplifier $crossover -1]
    figure sense_lag_deg $sense_lag
    figure sense_pole_ratio [measure::pole_ratio $sense_lag]
    figure cmfb_lag_deg $path_lag
    figure cmfb_pole_ratio [measure::pole_ratio $path_lag]
    # The error amplifier alone, from cms to cmc, read at the crossover and four times above
    # it, split into the integrating path's zero and the amplifier's own pole.
    set alone [lmap a $amplifier s $sense {
        list [lindex $a 0] [measure::cdiv [lindex $a 1] [lindex $s 1]]
    }]
    set high [expr {4.0*$crossover}]
    lassign [measure::split_lag [measure::lag_at $alone $crossover -1] $crossover \
        [measure::lag_at $alone $high -1] $high] zero pole
    figure slow_zero_khz [expr {$zero/1e3}]
    figure amplifier_pole_ratio [expr {$pole/$crossover}]
}

proc bench_fd_thd {} {
    check_operating_point
    set rows [measure::combine_legs [table thd.data 4] 2 difference]
    puts [format "differential output: %.3g Vpp" [expr {2.0*[measure::tone_amplitude $rows 1e6 4]}]]
    tone_distortion $rows
}

proc bench_fd_noise {} {
    check_operating_point
    figure en_nv [measure::differential_noise_nv [table noise.data 2] [table source.data 6]]
}

# Input noise at 1 MHz by device group, for the design notes. The groups follow
# bench_noise_breakdown's where the blocks are alike, so the two versions compare group by group.
proc bench_fd_noise_breakdown {} {
    set groups {
        input_pair       *xinput.xpair?
        stage1_loads     *xinput.xload?
        stage1_loads     *xinput.xvar?
        stage1_tail      *xinput.*
        stage2           *xsecond?.*
        output_stage     *xoutput?.*
        network_string   *xnetwork?.xr*
        network_switches *xnetwork?.x*
        cmfb             *xcmfb.*
        bias             *xbias.*
        bench_resistors  bench.*
    }
    noise_figures $groups
}

proc bench_fd_power {} {
    bench_power
}

# The figure is the later of the bias settling and the output common mode's settling to
# within 20 mV of vcm.
proc bench_fd_startup {} {
    set reference [startup_reference]
    foreach {name t_ref} {startup_ramp.data 10e-6 startup_zero.data 15e-6} {
        set rows [table $name 12]
        lassign [bias_start $name $rows $t_ref $reference] started bias_seconds
        set outputs [measure::combine_legs [measure::columns $rows {6 7 8 9}] 2 sum]
        set deviation [lmap output $outputs row $rows {
            list [lindex $output 0] [expr {[lindex $output 1]/2.0 - [lindex $row 11]}]
        }]
        lassign [measure::settle_within $deviation $t_ref 0.02] cm_seconds cm_settled
        puts [format "%s: output common mode within 20 mV after %.3g us, %.3g mV from vcm at the end" \
            $name [expr {$cm_seconds*1e6}] [expr {[lindex $deviation end 1]*1e3}]]
        if {$started && $cm_settled} {
            figure settle_us [expr {max($bias_seconds, $cm_seconds)*1e6}]
        } else {
            figure settle_us 999
        }
    }
}

# Transient gain over the last two periods, which must not be inverting
proc bench_fd_function {} {
    set rows [measure::combine_legs [table function.data 8] 2 difference]
    set ratio [measure::tone_ratio [measure::columns $rows {0 1}] [measure::columns $rows {2 3}] 1e5 2]
    measure::non_inverting $ratio "the transient gain"
    figure gain_db [measure::db [measure::cabs $ratio]]
}

proc bench_fd_power_down {} {
    bench_power_down
}

proc bench_fd_enable_ramp {} {
    bench_enable_ramp
}

# Wake-up as for the single-ended IP, with the differential outputs against each other, and
# the woken copy's output common mode within 20 mV of its vcm for good as well.
set fd_wake_rules [dict merge $wake_rules {common_band 0.02}]

# Columns, each vector with its own time: the always-on and the woken copy's outputs (p, n),
# the woken copy's en, the woken and the always-on copy's supply currents, the woken copy's vcm.
proc bench_fd_wake_up {} {
    check_operating_point
    set rows [table wake_up.data 16]
    set outputs [measure::combine_legs [measure::columns $rows {0 1 2 3 4 5 6 7}] 2 difference]
    set sums [measure::combine_legs [measure::columns $rows {4 5 6 7}] 2 sum]
    set record [lmap row $rows output $outputs sum $sums {
        lassign $output t on - woken
        foreach column {8 10 12 14} {
            if {[lindex $row $column] != $t} {
                error "wake_up.data: vectors at different times, $t and [lindex $row $column]"
            }
        }
        list $t $on $woken [lindex $row 9] [lindex $row 11] [expr {[lindex $sum 1]/2.0 - [lindex $row 15]}]
    }]
    set threshold [expr {[environment SIGNOFF_VDD]/2.0}]
    lassign [measure::wake_time $record $threshold $::fd_wake_rules] seconds edge current
    set end [lindex $rows end 0]
    set woken [measure::mean_between [measure::columns $rows {10 11}] [expr {$end - 2e-6}] $end]
    set on [measure::mean_between [measure::columns $rows {12 13}] [expr {$end - 2e-6}] $end]
    puts [format "en rises at %.4g us; woken copy %.4g uA before it" [expr {$edge*1e6}] [expr {$current*1e6}]]
    puts [format "at the end: woken copy %.4g mA, always-on copy %.4g mA, woken common mode %.3g mV from vcm" \
        [expr {abs($woken)*1e3}] [expr {abs($on)*1e3}] [expr {[lindex $record end 5]*1e3}]]
    figure wake_us [expr {$seconds*1e6}]
}

# The one point at 1 MHz of an ac table
proc point_at_1mhz {name ncols} {
    set rows [table $name $ncols]
    if {[llength $rows] != 1} {
        error "$name must hold the one point at 1 MHz"
    }
    row_at $rows 1e6
}

# Output common mode at the operating point, and the rejection of vdd and of the input common
# mode at 1 MHz, each against the differential gain.
proc bench_fd_rejection {} {
    check_operating_point
    set operating [table common_mode.data 6]
    if {[llength $operating] != 1} {
        error "common_mode.data must hold the one operating point"
    }
    lassign [lindex $operating 0] -> outp -> outn -> vcm
    figure cm_mv [expr {abs(($outp + $outn)/2.0 - $vcm)*1e3}]

    set differential [measure::combine_legs [list [point_at_1mhz differential.data 12]] 3 difference]
    set gain [lindex [measure::ac_ratio $differential] 0 1]
    puts [format "differential gain: %.3f dB" [measure::db [measure::cabs $gain]]]

    lassign [point_at_1mhz supply.data 9] -> outp_re outp_im -> outn_re outn_im -> vdd_re vdd_im
    set supply [list [list $outp_re $outp_im] [list $outn_re $outn_im] [list $vdd_re $vdd_im]]

    lassign [point_at_1mhz common.data 12] -> outp_re outp_im -> outn_re outn_im \
        -> inp_re inp_im -> inn_re inn_im
    set input_cm [list [expr {($inp_re + $inn_re)/2.0}] [expr {($inp_im + $inn_im)/2.0}]]
    set common [list [list $outp_re $outp_im] [list $outn_re $outn_im] $input_cm]

    foreach {name disturbance} [list psrr_db $supply cmrr_db $common] {
        lassign [measure::rejection_db $gain {*}$disturbance] value bounded
        if {$bounded} {
            puts "$name: the differential response lies below the solver's floor, so the figure is that bound"
        }
        figure $name $value
    }
}

# Headroom of the sources, sinks and input pair, and the switch resistances, at code 00.
proc bench_op {} {
    check_operating_point
    set margins [measure::read_printed [file join $::folder margins.txt]]
    foreach {name value} $margins {
        puts [format "margin %s: %.0f mV" $name [expr {$value*1e3}]]
    }
    lassign [measure::extreme $margins smallest] name value
    puts "smallest margin: $name"
    array set current [measure::read_printed [file join $::folder currents.txt]]
    foreach branch {tail_ua second_ua top_ua reference_ua pullup_ua} {
        if {![info exists current($branch)]} {
            error "currents.txt has no $branch"
        }
        puts [format "current %s: %.3g uA" [string map {_ua ""} $branch] $current($branch)]
    }
    figure margin_mv [expr {$value*1e3}]
    if {![info exists current(output_ua)]} {
        error "currents.txt has no output_ua"
    }
    figure output_ua $current(output_ua)
    array set offset [measure::read_printed [file join $::folder offset.txt]]
    if {![info exists offset(offset_mv)]} {
        error "offset.txt has no offset_mv"
    }
    figure offset_mv $offset(offset_mv)

    array set switch [measure::read_printed [file join $::folder switches.txt]]
    foreach name {unit_ohm mux_ohm shunt_a_ohm shunt_b_ohm} {
        if {![info exists switch($name)]} {
            error "switches.txt has no $name"
        }
    }
    puts [format "unit resistor %.1f ohm, shunt switches %.1f and %.1f ohm" \
        $switch(unit_ohm) $switch(shunt_a_ohm) $switch(shunt_b_ohm)]
    figure mux_ohm $switch(mux_ohm)
    set shares [list \
        shunt_a [expr {100.0*$switch(shunt_a_ohm)/(3.0*$switch(unit_ohm))}] \
        shunt_b [expr {100.0*$switch(shunt_b_ohm)/(5.0/3.0*$switch(unit_ohm))}]]
    figure shunt_pct [lindex [measure::extreme $shares largest] 1]
}

# Input noise at 1 MHz by group from contributions.txt: each device's output noise over the
# gain from the source, root-sum-squared by the groups of measure::rss_by_group.
proc noise_figures {groups} {
    check_operating_point
    set totals {}
    set output {}
    set input {}
    foreach {name value} [measure::read_printed [file join $::folder contributions.txt]] {
        switch -regexp -matchvar match -- $name {
            {^onoise_spectrum$} {set output $value}
            {^inoise_spectrum$} {set input $value}
            {^onoise\.m\.(.+)\.msky130_fd_pr__\w+$} {lappend totals [lindex $match 1] $value}
            {^onoise_r\.(.+)\.(rbody|rhead)$} {lappend totals [lindex $match 1] $value}
            {^onoise_(r[a-z0-9]+)$} {lappend totals bench.[lindex $match 1] $value}
        }
    }
    if {$output eq "" || $input eq "" || [llength $totals] == 0} {
        error "contributions.txt lacks the totals or the devices"
    }
    set gain [expr {$output/$input}]
    foreach {group rss} [measure::rss_by_group $totals $groups] {
        figure ${group}_nv [expr {$rss/$gain*1e9}]
    }
    figure total_nv [expr {$input*1e9}]
}

# Input noise by block at 1 MHz, single-ended
proc bench_noise_breakdown {} {
    set groups {
        input_pair      *xinput.xinn
        input_pair      *xinput.xinp
        stage1_mirror   *xinput.xl?
        stage1_tail     *xinput.*
        stage2          *xsecond.*
        output_stage    *xoutput.*
        network_string  *xnetwork.xr*
        network_switches *xnetwork.x*
        bias            *xbias.*
        bench_resistors bench.*
    }
    noise_figures $groups
}

proc bench_openloop {} {
    distortion_figures
}

proc bench_function {} {
    set rows [table function.data 4]
    set out [measure::columns $rows {0 1}]
    set in [measure::columns $rows {2 3}]
    set ratio [expr {[measure::tone_amplitude $out 1e5 2]/[measure::tone_amplitude $in 1e5 2]}]
    figure gain_db [measure::db $ratio]
}

# Datasheet benches

# The row of a swept table at frequency f, found to 1 ppm.
proc row_at {rows f} {
    foreach row $rows {
        if {abs([lindex $row 0] - $f) <= 1e-6*$f} {
            return $row
        }
    }
    error "no point at [format %g $f] Hz"
}

proc write_curve {name rows} {
    measure::write_table [file join $::folder $name] $rows %.8g
}

# Gain from the pin and from the source, and the input resistance, at 100 kHz. point.data holds
# v(out) v(in) v(src) i(vsource), and i(vsource) is minus the current into the in pin.
proc bench_response {} {
    check_operating_point
    set points [table point.data 12]
    if {[llength $points] != 1} {
        error "point.data must hold the one point at 100 kHz"
    }
    lassign [row_at $points 1e5] f out_re out_im f1 in_re in_im f2 src_re src_im f3 current_re current_im
    if {$f != $f1 || $f != $f2 || $f != $f3} {
        error "point.data holds more than one frequency"
    }
    set out [list $out_re $out_im]
    set in [list $in_re $in_im]
    set into_pin [list [expr {-$current_re}] [expr {-$current_im}]]
    set impedance [measure::cdiv $in $into_pin]
    if {[lindex $impedance 0] <= 0.0} {
        error "input resistance is not positive: [lindex $impedance 0] ohm"
    }
    figure gain_pin_db [measure::db [measure::cabs [measure::cdiv $out $in]]]
    figure gain_source_db [measure::db [measure::cabs [measure::cdiv $out [list $src_re $src_im]]]]
    figure rin_kohm [expr {[measure::cabs $impedance]/1e3}]

    set rows [table response.data 6]
    figure f3db_mhz [measure::f3db_mhz $rows]
    write_curve response_curve.data [lmap point [measure::ac_ratio $rows] {
        list [lindex $point 0] [measure::db [measure::cabs [lindex $point 1]]]
    }]
}

# Supply rejection referred to the input: the gain from the in pin over the gain from vdd, in dB.
# Both tables are rows of {f out ref}, as measure::ac_ratio reads them.
proc psrr_curve {supply_rows signal_rows} {
    if {[llength $supply_rows] != [llength $signal_rows]} {
        error "the supply and signal sweeps differ in length"
    }
    set curve {}
    foreach supply [measure::ac_ratio $supply_rows] signal [measure::ac_ratio $signal_rows] {
        lassign $supply f supply_gain
        lassign $signal f_signal signal_gain
        if {$f != $f_signal} {
            error "the supply and signal sweeps differ at $f and $f_signal Hz"
        }
        lappend curve [list $f [expr {[measure::db [measure::cabs $signal_gain]]
            - [measure::db [measure::cabs $supply_gain]]}]]
    }
    return $curve
}

proc bench_psrr {} {
    check_operating_point
    set curve [psrr_curve [table psrr_supply.data 6] [table psrr_signal.data 6]]
    foreach {name f} {psrr_10khz_db 1e4 psrr_100khz_db 1e5 psrr_1mhz_db 1e6 psrr_10mhz_db 1e7} {
        figure $name [lindex [row_at $curve $f] 1]
    }
    write_curve psrr_curve.data $curve
}

proc bench_noise_curve {} {
    check_operating_point
    set rows [table noise_curve.data 2]
    set curve {}
    foreach row $rows {
        lassign $row f density
        if {$density <= 0.0} {
            error "noise density is not positive at $f Hz: $density"
        }
        lappend curve [list $f [expr {$density*1e9}]]
    }
    foreach {name f} {en_10khz_nv 1e4 en_100khz_nv 1e5 en_1mhz_nv 1e6 en_10mhz_nv 1e7} {
        figure $name [lindex [row_at $curve $f] 1]
    }
    write_curve noise_curve_nv.data $curve
}

# THD of the last four of eight periods, at the tone and level that the deck wrote to tone.txt.
proc bench_thd_sweep {} {
    check_operating_point
    array set tone [measure::read_printed [file join $::folder tone.txt]]
    foreach name {tone_hz level_vpp} {
        if {![info exists tone($name)]} {
            error "tone.txt has no $name"
        }
    }
    set f0 $tone(tone_hz)
    if {$f0 <= 0.0} {
        error "tone frequency is not positive: $f0"
    }
    set rows [table thd.data 2]
    lassign [measure::harmonic_levels $rows $f0 4 3] second third
    figure frequency_mhz [expr {$f0/1e6}]
    figure out_vpp [expr {2.0*[measure::tone_amplitude $rows $f0 4]}]
    figure hd2_dbc $second
    figure hd3_dbc $third
    figure thd_dbc [measure::thd_dbc $rows $f0 4]
}

set bench [lindex $argv 0]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
} else {
    set folder [environment SIGNOFF_DIR]
}
if {[info procs bench_$bench] eq ""} {
    puts stderr "unknown bench '$bench'"
    exit 2
}
if {[catch {bench_$bench} message]} {
    puts stderr "figures $bench: $message"
    exit 1
}
