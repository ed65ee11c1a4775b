#!/usr/bin/env tclsh
# Tests of the project's own measurements (benches/measure.tcl and benches/figures.tcl).
# Known misses are listed in tests/misses; they are printed and do not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

set cases [file join $root tests cases]
set work [file join [pwd] build tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0
set failures {}
set misses {}
if {[file exists [file join $root tests misses]]} {
    foreach line [split [measure::read_text [file join $root tests misses]] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
}

proc record {name ok detail} {
    if {$ok} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        lappend ::failures $name
        puts "FAIL  $name: $detail"
    }
}

# Passes when the script returns a number within tolerance of the expected one.
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "error: $value"
    } elseif {abs($value - $expected) > $tolerance} {
        record $name 0 "got $value, expected $expected +/- $tolerance"
    } else {
        record $name 1 ""
    }
}

# Passes when the script raises an error whose message matches the pattern.
proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} value]} {
        if {[string match $pattern $value]} {
            record $name 1 ""
        } else {
            record $name 0 "wrong error: $value"
        }
    } else {
        record $name 0 "no error, returned $value"
    }
}

proc equal {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "error: $value"
    } elseif {$value ne $expected} {
        record $name 0 "got '$value', expected '$expected'"
    } else {
        record $name 1 ""
    }
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap v $row {format %.10e $v}] " "]
    }
    close $channel
}

# Runs figures.tcl on a folder; returns {exit_code output}.
proc figures {bench folder args} {
    foreach {name value} $args {
        set ::env($name) $value
    }
    set code [catch {exec tclsh [file join $::root benches figures.tcl] $bench $folder 2>@1} output]
    foreach {name value} $args {
        unset ::env($name)
    }
    list $code $output
}

proc figure_value {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no '$name =' line in: $output"
    }
    return $value
}

proc ngspice_case {deck folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    file copy -force [file join $::cases $deck] $folder
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$code} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
}

set pi [expr {acos(-1)}]

# Gain error

proc ac_rows {points} {
    # points: {f gain_re gain_im}; input 0.8 + 0.1j
    set rows {}
    foreach point $points {
        lassign $point f gr gi
        set in {0.8 0.1}
        lassign [measure::cmul [list $gr $gi] $in] outr outi
        lappend rows [list $f $outr $outi $f 0.8 0.1]
    }
    return $rows
}

near gain/code3_inverting_8 {measure::gain_error_db [ac_rows {{1e5 -8 0}}] 3} [expr {20*log10(8) - 18}] 1e-9
near gain/code2_inverting_4 {measure::gain_error_db [ac_rows {{1e5 -4 0}}] 2} [expr {20*log10(4) - 12}] 1e-9
near gain/code3_with_half_gain {measure::gain_error_db [ac_rows {{1e5 -4 0}}] 3} [expr {20*log10(4) - 18}] 1e-9
near gain/code0_quadrature {measure::gain_error_db [ac_rows {{1e5 0 -1.0}}] 0} 0.0 1e-9
fails gain/no_point_at_100k {measure::gain_error_db [ac_rows {{1e4 -8 0}}] 3} "no point at 100 kHz"
fails gain/bad_code {measure::gain_error_db [ac_rows {{1e5 -8 0}}] 5} "gain code must be*"

# Bandwidth: one pole at 7 MHz, and a pole pair (Q = 0.707) at 7 MHz

proc pole_rows {poles {q 0}} {
    set rows {}
    for {set i 0} {$i <= 150} {incr i} {
        set f [expr {1e5*pow(10.0, $i/50.0)}]
        if {$q == 0} {
            set h [measure::cdiv {-8.0 0.0} [list 1.0 [expr {$f/$poles}]]]
        } else {
            set x [expr {$f/$poles}]
            set h [measure::cdiv {-8.0 0.0} [list [expr {1.0 - $x*$x}] [expr {$x/$q}]]]
        }
        lappend rows [list $f {*}[measure::cmul $h {0.8 0.1}] $f 0.8 0.1]
    }
    return $rows
}

near bandwidth/one_pole_7mhz {measure::f3db_mhz [pole_rows 7e6]} 7.0 0.02
near bandwidth/butterworth_7mhz {measure::f3db_mhz [pole_rows 7e6 0.70710678]} 7.0 0.02
fails bandwidth/never_falls {measure::f3db_mhz [pole_rows 1e12]} "*never falls*"

# Phase margin on analytic loops: T = K/(s (1 + s/p))

proc integrator_loop {k p} {
    set points {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {1e3*pow(10.0, $i/40.0)}]
        set w [expr {2*$::pi*$f}]
        # K / (j w (1 + j w/p)) = K / (-w^2/p + j w)
        lappend points [list $f [measure::cdiv [list $k 0.0] [list [expr {-$w*$w/$p}] $w]]]
    }
    return $points
}

set p [expr {2*$pi*10e6}]
near phase_margin/45_degrees {lindex [measure::phase_margin [integrator_loop [expr {$p*sqrt(2.0)}] $p]] 0} 45.0 0.1
near phase_margin/45_degrees_crossover {lindex [measure::phase_margin [integrator_loop [expr {$p*sqrt(2.0)}] $p]] 1} 10e6 0.05e6
near phase_margin/60_degrees {lindex [measure::phase_margin [integrator_loop [expr {2*$p/3}] $p]] 0} 60.0 0.1
fails phase_margin/positive_feedback {measure::phase_margin [integrator_loop [expr {-$p}] $p]} "*not negative feedback*"
fails phase_margin/below_one {measure::phase_margin [integrator_loop [expr {$p*1e-9}] $p]} "*below 1 at the first point*"

# Middlebrook formula: ideal voltage driver (Ti infinite) gives Tv, ideal current driver gives Ti
near middlebrook/voltage_driver {measure::cabs [measure::middlebrook {50.0 0.0} {1e12 0.0}]} 50.0 1e-6
near middlebrook/current_driver {measure::cabs [measure::middlebrook {1e12 0.0} {50.0 0.0}]} 50.0 1e-6
near middlebrook/equal_halves {lindex [measure::middlebrook {3.0 0.0} {3.0 0.0}] 0} 1.0 1e-12

# Loop method on a circuit whose return ratio is known
set folder [file join $work loop_known]
if {[catch {ngspice_case loop_known.sp $folder} message]} {
    record loop_method/ngspice_run 0 $message
} else {
    set method [measure::phase_margin [measure::loop_gain \
        [measure::read_table [file join $folder loop_voltage.data] 6] \
        [measure::read_table [file join $folder loop_current.data] 3]]]
    set known_points {}
    foreach row [measure::read_table [file join $folder return_ratio.data] 3] {
        lappend known_points [list [lindex $row 0] [lrange $row 1 2]]
    }
    set known [measure::phase_margin $known_points]
    near loop_method/phase_margin {lindex $method 0} [lindex $known 0] 0.2
    near loop_method/crossover {expr {[lindex $method 1]/[lindex $known 1]}} 1.0 0.005
    # the case must be a real test: a margin well away from 90 and 0 degrees
    near loop_method/case_margin_in_range {lindex $known 0} 55.0 20.0
}

# THD on non-uniform steps: 1% second and 0.5% third harmonic, then 0.1% third alone

proc tone_rows {f0 amplitude harmonics {offset 0.9} {periods 6}} {
    set rows {}
    set t 0.0
    set i 0
    set tend [expr {$periods/$f0}]
    while {$t <= $tend} {
        set v $offset
        set v [expr {$v + $amplitude*sin(2*$::pi*$f0*$t)}]
        foreach {k level} $harmonics {
            set v [expr {$v + $amplitude*$level*sin(2*$::pi*$k*$f0*$t + 0.3*$k)}]
        }
        lappend rows [list $t $v]
        # steps of 0.3 to 1.0 ns, as a simulator's are uneven
        set t [expr {$t + (0.3 + 0.7*(($i*7919) % 100)/100.0)*1e-9}]
        incr i
    }
    return $rows
}

near thd/two_harmonics {measure::thd_dbc [tone_rows 1e6 0.4 {2 0.01 3 0.005}] 1e6 4} [expr {20*log10(sqrt(0.01**2 + 0.005**2))}] 0.1
near thd/third_only {measure::thd_dbc [tone_rows 1e6 0.4 {3 0.001}] 1e6 4} -60.0 0.2
near thd/second_level {lindex [measure::harmonic_levels [tone_rows 1e6 0.4 {2 0.01 3 0.005}] 1e6 4 3] 0} -40.0 0.1
near thd/third_level {lindex [measure::harmonic_levels [tone_rows 1e6 0.4 {2 0.01 3 0.005}] 1e6 4 3] 1} [expr {20*log10(0.005)}] 0.1
fails thd/record_too_short {measure::thd_dbc [tone_rows 1e6 0.4 {3 0.001} 0.9 2] 1e6 4} "*outside the record*"

# Tone amplitude ratio (function bench): 0.4 V out against 0.05 V in
near tone/ratio_18db {
    measure::db [expr {[measure::tone_amplitude [tone_rows 1e5 0.4 {} 0.9 3] 1e5 2]
        / [measure::tone_amplitude [tone_rows 1e5 0.05 {} 0.9 3] 1e5 2]}]
} [expr {20*log10(8)}] 0.01

# Settling: I (1 - exp(-t/tau)) after 10 us with tau 1 us settles to 5% at tau ln 20
proc settle_rows {tau bump_at} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i*10e-9}]
        set v [expr {$t < 10e-6 ? 0.0 : 40e-6*(1.0 - exp(-($t - 10e-6)/$tau))}]
        if {$bump_at > 0 && abs($t - $bump_at) < 0.2e-6} {
            set v [expr {$v*1.2}]
        }
        lappend rows [list $t $v]
    }
    return $rows
}

near settle/exponential {lindex [measure::settle_time [settle_rows 1e-6 0] 10e-6 0.05] 0} [expr {1e-6*log(20.0)}] 0.02e-6
near settle/later_bump_wins {lindex [measure::settle_time [settle_rows 1e-6 20e-6] 10e-6 0.05] 0} 10.2e-6 0.03e-6
near settle/early_bump_loses {lindex [measure::settle_time [settle_rows 1e-6 11e-6] 10e-6 0.05] 0} [expr {1e-6*log(20.0)}] 0.02e-6
fails settle/not_settled {measure::settle_time [settle_rows 20e-6 0] 10e-6 0.05} "*not settled*"

# Smallest and largest of named values, in both orders
equal extreme/smallest_first {measure::extreme {tail 0.04 mirror 0.12} smallest} {tail 0.04}
equal extreme/smallest_second {measure::extreme {mirror 0.12 tail 0.04} smallest} {tail 0.04}
equal extreme/largest_first {measure::extreme {a 9.5 b 8.1} largest} {a 9.5}
equal extreme/largest_second {measure::extreme {b 8.1 a 9.5} largest} {a 9.5}
equal extreme/negative {measure::extreme {a 0.1 b -0.2 c 0.0} smallest} {b -0.2}
fails extreme/garbled {measure::extreme {a 0.1 b x} smallest} "*not a number*"
fails extreme/odd_list {measure::extreme {a 0.1 b} largest} "*pairs*"

# Noise grouping: 3 and 4 nV in one group make 5, first matching group wins, rest to other
set grouped [measure::rss_by_group {a.pair1 3e-9 a.pair2 4e-9 b.load 1e-9 c.x 2e-9} {pair *pair* load *load pairs_again *pair*}]
near rss/pair_group {expr {[dict get $grouped pair]*1e9}} 5.0 1e-9
near rss/load_group {expr {[dict get $grouped load]*1e9}} 1.0 1e-9
near rss/other_group {expr {[dict get $grouped other]*1e9}} 2.0 1e-9
equal rss/first_match_wins {dict exists $grouped pairs_again} 0
set grouped [measure::rss_by_group {b.load 1e-9 a.pair2 4e-9 c.x 2e-9 a.pair1 3e-9} {pair *pair* load *load}]
near rss/pair_group_other_order {expr {[dict get $grouped pair]*1e9}} 5.0 1e-9
fails rss/odd_list {measure::rss_by_group {a 1e-9 b} {pair *}} "*pairs*"

# ngspice's printed values
equal printed/two_values {measure::read_printed [file join $cases printed_good.txt]} {m_tail 0.112 m_pair -0.034}
fails printed/garbled {measure::read_printed [file join $cases printed_garbled.txt]} "*not a 'name = number' line*"
fails printed/missing {measure::read_printed [file join $cases no_such.txt]} "missing data file*"

# Noise method: a 1 kohm resistor behind the noiseless 200 ohm source reads back sqrt(4kTR)
set folder [file join $work noise_known]
if {[catch {ngspice_case noise_known.sp $folder} message]} {
    record noise_method/ngspice_run 0 $message
} else {
    set expected [expr {sqrt(4*1.380649e-23*300.15*1000.0)*1e9}]
    near noise_method/own_4ktr {measure::noise_nv [measure::read_table [file join $folder noise.data] 2]} $expected [expr {0.05*$expected}]
}
fails noise/two_points {measure::noise_nv {{1e6 1e-9} {2e6 1e-9}}} "*one point at 1 MHz*"
fails noise/wrong_frequency {measure::noise_nv {{1e5 1e-9}}} "*one point at 1 MHz*"

# Garbled and missing tables
fails table/missing {measure::read_table [file join $cases no_such.data] 6} "missing data file*"
fails table/empty {measure::read_table [file join $cases garbled_empty.data] 6} "*holds no data"
fails table/nan {measure::read_table [file join $cases garbled_nan.data] 6} "*not a number: nan"
fails table/short_row {measure::read_table [file join $cases garbled_short.data] 6} "*expected 6 numbers, found 4"
fails table/error_text {measure::read_table [file join $cases garbled_text.data] 6} "*expected 6 numbers*"

# figures.tcl end to end: power, start-up and a missing table
set folder [file join $work power]
file mkdir $folder
set rows {}
for {set i 0} {$i <= 400} {incr i} {
    set t [expr {$i*0.1e-6}]
    lappend rows [list $t [expr {-0.5e-3 + 0.05e-3*sin(2*$pi*1e6*$t)}]]
}
write_rows [file join $folder power.data] $rows
lassign [figures power $folder SIGNOFF_VDD 1.8] code output
near figures/power_0p9mw {figure_value $output power_mw} 0.9 0.01

# A ramp start and a zero-state start that settle to final (A) with kick ending at kick (V)
# on a 1.8 V supply, and an on-state run that settles to reference (A).
proc startup_folder {name final kick reference} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach {file t_ref level kick_end} [list \
            startup_ramp.data 10e-6 $final $kick \
            startup_zero.data 15e-6 $final $kick \
            startup_on.data 2e-6 $reference 0.0] {
        set rows {}
        for {set i 0} {$i <= 4500} {incr i} {
            set t [expr {$i*10e-9}]
            set i_supply [expr {$t < $t_ref ? 0.0 : -$level*(1.0 - exp(-($t - $t_ref)/1e-6))}]
            set v_kick [expr {$t < $t_ref ? 1.8 : $kick_end}]
            lappend rows [list $t $i_supply $t $v_kick $t 1.8]
        }
        write_rows [file join $folder $file] $rows
    }
    return $folder
}

lassign [figures startup [startup_folder startup_good 83.6e-6 0.005 83.6e-6]] code output
near figures/startup_settles {figure_value $output settle_us} [expr {log(20.0)}] 0.03
lassign [figures startup [startup_folder startup_stuck 0.0 1.8 83.6e-6]] code output
equal figures/startup_stuck_at_zero {figure_value $output settle_us} 999
lassign [figures startup [startup_folder startup_wrong 170e-6 0.005 83.6e-6]] code output
equal figures/startup_wrong_current {figure_value $output settle_us} 999
lassign [figures startup [startup_folder startup_low 60e-6 0.005 83.6e-6]] code output
equal figures/startup_low_current {figure_value $output settle_us} 999
# kick still high at the end: the injector never turned off, whatever the current
lassign [figures startup [startup_folder startup_kick_high 83.6e-6 1.2 83.6e-6]] code output
equal figures/startup_kick_stays_high {figure_value $output settle_us} 999
lassign [figures startup [startup_folder startup_kick_below_half 83.6e-6 0.85 83.6e-6]] code output
near figures/startup_kick_below_half_settles {figure_value $output settle_us} [expr {log(20.0)}] 0.03
# 85 C record at ss: 66 uA settles against its own on state, not a typical value
lassign [figures startup [startup_folder startup_hot 66e-6 0.005 66e-6] \
    SIGNOFF_CORNER ss_hot SIGNOFF_TEMP 85] code output
near figures/startup_settles_at_85c {figure_value $output settle_us} [expr {log(20.0)}] 0.03
lassign [figures startup [startup_folder startup_reference_off 0.0 0.0 0.3e-6]] code output
equal figures/startup_reference_off_fails {set code} 1
set folder [startup_folder startup_no_reference 83.6e-6 0.005 83.6e-6]
file delete [file join $folder startup_on.data]
lassign [figures startup $folder] code output
equal figures/startup_missing_reference_fails {set code} 1

# op figures: the smallest margin, the mux resistance and the larger shunt share, in both orders
proc op_folder {name margins shunt_a shunt_b {offset_mv -1.25}} {
    set folder [file join $::work $name]
    file mkdir $folder
    write_rows [file join $folder op.data] {{0 0.81}}
    set channel [open [file join $folder margins.txt] w]
    foreach {device value} $margins {
        puts $channel "$device = $value"
    }
    close $channel
    set channel [open [file join $folder currents.txt] w]
    puts $channel "tail_ua = 3.2e+02\nsecond_ua = 60\ntop_ua = 60\noutput_ua = 2.65e+02\nreference_ua = 2.0e+01\npullup_ua = 0.3"
    close $channel
    set channel [open [file join $folder offset.txt] w]
    puts $channel "offset_mv = $offset_mv"
    close $channel
    set channel [open [file join $folder switches.txt] w]
    puts $channel "unit_ohm = 400\nmux_ohm = 120\nshunt_a_ohm = $shunt_a\nshunt_b_ohm = $shunt_b"
    close $channel
    return $folder
}
lassign [figures op [op_folder op_first {tail 0.087 pair 0.450 sink 0.300} 90 40]] code output
near figures/op_margin_first_smallest {figure_value $output margin_mv} 87.0 1e-6
near figures/op_mux {figure_value $output mux_ohm} 120.0 1e-6
near figures/op_shunt_a_larger {figure_value $output shunt_pct} 7.5 1e-6
lassign [figures op [op_folder op_last {pair 0.450 sink 0.300 tail 0.087} 30 40]] code output
near figures/op_margin_last_smallest {figure_value $output margin_mv} 87.0 1e-6
near figures/op_shunt_b_larger {figure_value $output shunt_pct} 6.0 1e-6
near figures/op_output_current {figure_value $output output_ua} 265.0 1e-6
near figures/op_offset_keeps_sign {figure_value $output offset_mv} -1.25 1e-9
lassign [figures op [op_folder op_positive_offset {tail 0.087} 30 40 0.8]] code output
near figures/op_offset_positive {figure_value $output offset_mv} 0.8 1e-9
set folder [op_folder op_no_offset {tail 0.087} 30 40]
file delete [file join $folder offset.txt]
lassign [figures op $folder] code output
equal figures/op_missing_offset_fails {set code} 1

# gain end to end, and refused when the operating point has the bias off
proc gain_folder {name supply_ma} {
    set folder [file join $::work $name]
    file mkdir $folder
    write_rows [file join $folder op.data] [list [list 0 $supply_ma]]
    write_rows [file join $folder gain.data] [ac_rows {{1e5 -8 0}}]
    return $folder
}
lassign [figures gain [gain_folder gain_on 0.81] SIGNOFF_CODE 3] code output
near figures/gain_code3 {figure_value $output error_db} [expr {20*log10(8) - 18}] 1e-5
lassign [figures gain [gain_folder gain_bias_off 0.002] SIGNOFF_CODE 3] code output
equal figures/gain_bias_off_fails {set code} 1

set folder [file join $work empty]
file mkdir $folder
lassign [figures gain $folder SIGNOFF_CODE 3] code output
equal figures/gain_missing_table_fails {set code} 1
lassign [figures nosuchbench $folder] code output
equal figures/unknown_bench_fails {set code} 1

# Cases of the model, its fits and the datasheet tables, one file each
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *_cases.tcl]] {
    source $file
}

# Summary
set unexpected 0
foreach name $failures {
    if {$name in $misses} {
        puts "known miss: $name"
    } else {
        incr unexpected
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
