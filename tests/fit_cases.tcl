# Fits of the model's parameters (benches/fit.tcl)

source [file join $root benches fit.tcl]

namespace eval fit_cases {
    variable cases [file join $::root tests cases fit]
}

# T0 (1 - s/wz)/((1 + s/w1)(1 + s/w2)) at 40 points a decade from 1 Hz to 1 GHz, as rows of
# {f {re im}}. A negative wz is a zero in the left half plane, zero means none.
proc fit_cases::loop {t0 f1 f2 {fz 0} {start 1.0}} {
    set points {}
    set count [expr {int(round(40*log10(1e9/$start)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$start*pow(10.0, $i/40.0)}]
        set t [measure::cdiv [list $t0 0.0] [measure::cmul [list 1.0 [expr {$f/$f1}]] [list 1.0 [expr {$f/$f2}]]]]
        if {$fz != 0} {
            set t [measure::cmul $t [list 1.0 [expr {-$f/$fz}]]]
        }
        lappend points [list $f $t]
    }
    return $points
}

proc fit_cases::pole_hz {fit name} {
    expr {[dict get $fit $name]/(2.0*[fit::pi])}
}

# Two-pole loops: one with the poles far apart, one with them close
set fit [fit::loop [fit_cases::loop 2000.0 4e3 30e6]]
near fit/loop_wide_t0 {dict get $fit t0} 2000.0 20.0
near fit/loop_wide_pole1 {fit_cases::pole_hz $fit w1} 4e3 40.0
near fit/loop_wide_pole2 {fit_cases::pole_hz $fit w2} 30e6 0.3e6
set fit [fit::loop [fit_cases::loop 300.0 20e3 8e6]]
near fit/loop_close_t0 {dict get $fit t0} 300.0 3.0
near fit/loop_close_pole1 {fit_cases::pole_hz $fit w1} 20e3 200.0
near fit/loop_close_pole2 {fit_cases::pole_hz $fit w2} 8e6 0.08e6

# Closed-loop levels of two-pole loops: 0.7145 at 75 degrees, 0.5299 at 60, unity at 90
near fit/level_75_deg {fit::closed_loop_level 75.0} 0.7145 0.001
near fit/level_60_deg {fit::closed_loop_level 60.0} 0.5299 0.001
near fit/level_90_deg {fit::closed_loop_level 90.0} 1.0 1e-9
fails fit/level_no_margin {fit::closed_loop_level 0.0} "*no closed-loop level*"

# A right-half-plane zero adds lag without cutting |T|. No two-pole loop follows it, and the
# fit must still equal it in magnitude and phase at the closed-loop level of its margin.
set points [fit_cases::loop 2000.0 4e3 60e6 40e6]
set fit [fit::loop $points]
lassign [measure::phase_margin $points] pm crossover
set level [fit::closed_loop_level $pm]
near fit/loop_zero_level {dict get $fit level} $level 1e-12
lassign [fit::level_point $points $level] match lag
proc fit_cases::model_at {fit f} {
    set w [expr {2.0*[fit::pi]*$f}]
    set p [expr {$w/[dict get $fit w1]}]
    set q [expr {$w/[dict get $fit w2]}]
    list [expr {[dict get $fit t0]/sqrt((1.0 + $p*$p)*(1.0 + $q*$q))}] [expr {atan($p) + atan($q)}]
}
near fit/loop_zero_magnitude_at_match {lindex [fit_cases::model_at $fit $match] 0} $level 1e-9
near fit/loop_zero_lag_at_match {lindex [fit_cases::model_at $fit $match] 1} $lag 1e-9
near fit/loop_zero_match_hz {dict get $fit match_hz} $match 1e-6

# The level point of a one-pole loop, T0 = 100 at 1 kHz: |T| = 1/sqrt(2) at 141.4 kHz,
# 89.6 degrees of lag
set points [fit_cases::loop 100.0 1e3 1e15]
lassign [fit::level_point $points [expr {1.0/sqrt(2.0)}]] match lag
near fit/level_point_hz {expr {$match/1e3}} [expr {sqrt(2.0*100.0*100.0 - 1.0)}] 0.3
near fit/level_point_lag {expr {$lag*180.0/[fit::pi]}} [expr {atan(sqrt(2.0*100.0*100.0 - 1.0))*180.0/[fit::pi]}] 0.05
fails fit/level_point_never {fit::level_point [lrange $points 0 20] 0.5} "*never falls*"

fails fit/loop_starts_near_pole {fit::loop [fit_cases::loop 2000.0 4e3 30e6 0 1e3]} "*start well below the dominant pole*"
fails fit/loop_too_short {fit::loop [lrange [fit_cases::loop 2000.0 4e3 30e6] 0 5]} "*needs a sweep*"
fails fit/loop_garbled_point {fit::loop [lreplace [fit_cases::loop 2000.0 4e3 30e6] 5 5 {1.2 {nan 0.0}}]} "*not a finite number*"
fails fit/loop_inverted {fit::loop [fit_cases::loop -2000.0 4e3 30e6]} "*start well below the dominant pole*"
near fit/crossing_one_pole {expr {[fit::two_pole_crossing 100.0 1.0 1e12]/sqrt(100.0*100.0 - 1.0)}} 1.0 1e-9

# Network coefficients from closed-loop runs with a known a and b at every code
set network [fit::network \
    [measure::read_table [file join $fit_cases::cases network_input.data] 9] \
    [measure::read_table [file join $fit_cases::cases network_series.data] 9]]
foreach code {0 1 2 3} ab {{0.1109 0.1109} {0.2214 0.1107} {0.4420 0.1105} {0.8889 0.1111}} {
    near fit/network_a_code$code {lindex $network $code 0} [lindex $ab 0] 1e-9
    near fit/network_b_code$code {lindex $network $code 1} [lindex $ab 1] 1e-9
}
fails fit/network_swapped_runs {
    fit::network [measure::read_table [file join $fit_cases::cases network_series.data] 9] \
        [measure::read_table [file join $fit_cases::cases network_input.data] 9]
} "*input moves in the series run*"
fails fit/network_codes_differ {
    fit::network [measure::read_table [file join $fit_cases::cases network_input.data] 9] \
        [lrange [measure::read_table [file join $fit_cases::cases network_series.data] 9] 0 2]
} "*hold 4 and 3 codes*"
fails fit/network_short_row {fit::coefficients {1 2 3 4 5 6} {1 2 3 4 5 6 7 8 9}} "*nine columns*"
fails fit/network_nan {fit::coefficients {1 nan 0 1 1 0 1 -1 0} {1 0.1 0 1 0 0 1 1 0}} "*not a finite number*"

# Slew: steps of 1 V with a 40 V/us fall and a 60 V/us rise, edges at 10 and 260 ns, on uneven
# time steps. Each edge opens with a 2 ns kick of 20 mV against the move, as the input's
# feedthrough makes on the transistors, and the ramp follows it.
proc fit_cases::step_rows {first second} {
    set rows {}
    set t 0.0
    set i 0
    lassign $first direction1 slope1
    lassign $second direction2 slope2
    set level 1.4
    if {$direction1 > 0} {
        set level 0.4
    }
    while {$t <= 510e-9} {
        set v $level
        foreach {edge direction slope start} [list 10e-9 $direction1 $slope1 $level \
                260e-9 $direction2 $slope2 [expr {$level + $direction1}]] {
            set kick [expr {$t - $edge}]
            if {$kick >= 0.0 && $kick < 2e-9} {
                set v [expr {$start - $direction*0.02*sin(acos(-1)*$kick/2e-9)}]
            } elseif {$kick >= 2e-9} {
                set v [expr {$start + $direction*min(1.0, $slope*($kick - 2e-9))}]
            }
        }
        lappend rows [list $t $v]
        set t [expr {$t + (0.05 + 0.2*(($i*7919) % 100)/100.0)*1e-9}]
        incr i
    }
    return $rows
}

set rows [fit_cases::step_rows {-1 40e6} {1 60e6}]
near fit/slew_fall_first_fall {lindex [fit::slew $rows {10e-9 260e-9} 0.2e-9] 1} 40e6 0.4e6
near fit/slew_fall_first_rise {lindex [fit::slew $rows {10e-9 260e-9} 0.2e-9] 0} 60e6 0.6e6
set rows [fit_cases::step_rows {1 60e6} {-1 40e6}]
near fit/slew_rise_first_rise {lindex [fit::slew $rows {10e-9 260e-9} 0.2e-9] 0} 60e6 0.6e6
near fit/slew_rise_first_fall {lindex [fit::slew $rows {10e-9 260e-9} 0.2e-9] 1} 40e6 0.4e6
fails fit/slew_one_direction {fit::slew [fit_cases::step_rows {-1 40e6} {-1 60e6}] {10e-9 260e-9} 0.2e-9} "*one rising and one falling*"
fails fit/slew_short_edge {fit::slew $rows {10e-9 509e-9} 0.2e-9} "*less than ten intervals*"
fails fit/slew_nan {fit::slew [lreplace $rows 20 20 {2e-9 nan}] {10e-9 260e-9} 0.2e-9} "*not a finite number*"
fails fit/slew_short_record {fit::slew [lrange $rows 0 5] {10e-9 260e-9} 0.2e-9} "*holds 6 rows*"

# Clipping: an inverting gain of 8 about 0.9 V that clips 0.05 V above ground and 0.1 V below
# 1.8 V
proc fit_cases::clip_rows {start stop step} {
    set rows {}
    set count [expr {int(round(($stop - $start)/$step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set vin [expr {$start + $i*$step}]
        lappend rows [list $vin [expr {min(1.7, max(0.05, 0.9 - 8.0*($vin - 0.9)))}]]
    }
    return $rows
}

lassign [fit::clip [fit_cases::clip_rows 0.5 1.3 0.02]] low high
near fit/clip_rising_sweep_low {set low} 0.05 1e-9
near fit/clip_rising_sweep_high {set high} 1.7 1e-9
lassign [fit::clip [fit_cases::clip_rows 1.3 0.5 -0.02]] low high
near fit/clip_falling_sweep_low {set low} 0.05 1e-9
near fit/clip_falling_sweep_high {set high} 1.7 1e-9
fails fit/clip_not_reached {fit::clip [fit_cases::clip_rows 0.85 0.95 0.005]} "*not clipped*"
fails fit/clip_nan {fit::clip [lreplace [fit_cases::clip_rows 0.5 1.3 0.02] 3 3 {0.56 nan}]} "*not a finite number*"
fails fit/clip_short {fit::clip [lrange [fit_cases::clip_rows 0.5 1.3 0.02] 0 4]} "*holds 5 rows*"

# Bandwidth error: the larger of the two simulators', in both orders and on both sides
near fit/error_second_worse {fit::worst_error_pct 10.0 {10.1 10.5}} 5.0 1e-9
near fit/error_first_worse {fit::worst_error_pct 10.0 {10.5 10.1}} 5.0 1e-9
near fit/error_below_counts {fit::worst_error_pct 10.0 {9.0 10.5}} 10.0 1e-9
fails fit/error_nan {fit::worst_error_pct 10.0 {10.1 nan}} "*not a finite number*"
fails fit/error_none {fit::worst_error_pct 10.0 {}} "no values*"

# Garbled and missing simulator output
foreach {name pattern} {
    garbled_empty "*holds no data"
    garbled_nan "*not a number: nan"
    garbled_text "*expected 9 numbers*"
    garbled_short "*expected 9 numbers, found 6"
} {
    fails fit/network_$name {
        fit::network [measure::read_table [file join $fit_cases::cases $name.data] 9] \
            [measure::read_table [file join $fit_cases::cases network_series.data] 9]
    } $pattern
}
fails fit/network_missing {
    fit::network [measure::read_table [file join $fit_cases::cases no_such.data] 9] {}
} "missing data file*"

# The bench exits non-zero without its environment, and on a deck that ngspice refuses
proc fit_cases::bench {arguments} {
    foreach {name value} $arguments {
        set ::env($name) $value
    }
    set code [catch {exec tclsh [file join $::root benches model.tcl] 2>@1} output]
    foreach {name value} $arguments {
        unset ::env($name)
    }
    list $code $output
}

equal fit/bench_without_environment {lindex [fit_cases::bench {}] 0} 1
set folder [file join $work fit_bench]
file mkdir $folder
lassign [fit_cases::bench [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder no_header.spice] \
    SIGNOFF_NETLIST [file join $folder no_cells.spice] SIGNOFF_CORNER tt SIGNOFF_VDD 1.8]] code output
equal fit/bench_missing_header_fails {set code} 1
equal fit/bench_missing_header_no_figure {regexp -line {^\S+ = } $output} 0
