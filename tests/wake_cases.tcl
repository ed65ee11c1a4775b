# Wake-up from power-down and the supply ramp with en low (benches/measure.tcl, figures.tcl)

namespace eval wake_cases {
    variable rules {band 0.008 tail 2e-6 off_current 1e-6 before 20e-6 after 15e-6}
}

# Two copies on a 1 MHz tone of 0.4 V peak, sampled every 10 ns. en rises from 0 to 1.8 V in
# 10 ns at edge, so it crosses 0.9 V 5 ns later. Before that crossing the woken copy's output
# is the passive network's (or the other copy's when passive is 0) and its supply current is
# off_current under a 2 uA capacitive ripple; after it the woken output is the always-on
# output plus [deviation dt], dt from the crossing. en options: rise, flat, high, pulse.
proc wake_cases::record {deviation args} {
    set options [dict merge {off_current 0.2e-6 edge 25e-6 end 45e-6 en rise passive 1} $args]
    dict with options {}
    set crossing [expr {$edge + 5e-9}]
    set rows {}
    for {set i 0} {$i*10e-9 <= $end + 1e-12} {incr i} {
        set t [expr {$i*10e-9}]
        set phase [expr {2*$::pi*1e6*$t}]
        set out_on [expr {0.9 + 0.4*sin($phase)}]
        switch $en {
            rise {set v_en [expr {min(max(($t - $edge)/10e-9, 0.0), 1.0)*1.8}]}
            flat {set v_en 0.0}
            high {set v_en 1.8}
            pulse {set v_en [expr {$t > $edge && $t < $edge + 5e-6 ? 1.8 : 0.0}]}
        }
        if {$t < $crossing} {
            set out_woken [expr {$passive ? 0.9 - 0.05*sin($phase) : $out_on}]
            set current [expr {$off_current + 2e-6*cos($phase)}]
        } else {
            set out_woken [expr {$out_on + [apply $deviation [expr {$t - $crossing}]]}]
            set current 0.86e-3
        }
        lappend rows [list $t $out_on $out_woken $v_en $current]
    }
    return $rows
}

proc wake_cases::wake {deviation args} {
    lindex [measure::wake_time [wake_cases::record $deviation {*}$args] 0.9 $wake_cases::rules] 0
}

# 0.4 V decaying with 0.5 us reaches 8 mV after 0.5 us ln 50
set decay {{dt} {expr {0.4*exp(-$dt/0.5e-6)}}}
set decay_answer [expr {0.5e-6*log(50.0)}]

# Known answers
near wake/decay {wake_cases::wake $decay} $decay_answer 10e-9
near wake/decay_woken_above {wake_cases::wake {{dt} {expr {-0.4*exp(-$dt/0.5e-6)}}}} $decay_answer 10e-9
near wake/step_at_3us {wake_cases::wake {{dt} {expr {$dt < 3e-6 ? 0.3 : 0.0}}}} 3e-6 15e-9
near wake/edge_found {lindex [measure::wake_time [wake_cases::record $decay] 0.9 $wake_cases::rules] 1} 25.005e-6 1e-9
near wake/off_current_averaged {lindex [measure::wake_time [wake_cases::record $decay off_current 0.3e-6] 0.9 $wake_cases::rules] 2} 0.3e-6 0.01e-6

# The last time wins, whether the later difference is the smaller or the larger
near wake/later_small_bump {wake_cases::wake {{dt} {
    expr {0.4*exp(-$dt/0.5e-6) + ($dt >= 6e-6 && $dt < 6.1e-6 ? 0.010 : 0.0)}}}} 6.1e-6 15e-9
near wake/later_large_bump {wake_cases::wake {{dt} {
    expr {0.02*exp(-$dt/0.5e-6) + ($dt >= 6e-6 && $dt < 6.1e-6 ? 0.2 : 0.0)}}}} 6.1e-6 15e-9
near wake/bump_inside_band {wake_cases::wake {{dt} {
    expr {0.4*exp(-$dt/0.5e-6) + ($dt >= 6e-6 && $dt < 6.1e-6 ? 0.007 : 0.0)}}}} $decay_answer 10e-9

# A copy that wakes just before the last 2 us reads late; one that does not, fails
near wake/wakes_before_tail {wake_cases::wake {{dt} {expr {$dt < 17.5e-6 ? 0.1 : 0.0}}}} 17.5e-6 15e-9
fails wake/never_wakes {wake_cases::wake {{dt} {expr {0.3}}}} "*never wakes"
fails wake/wakes_in_tail {wake_cases::wake {{dt} {expr {$dt < 18.5e-6 ? 0.1 : 0.0}}}} "*never wakes"

# Never off: on-state current of either sign, and 1.5 uA against the 1 uA rule
fails wake/never_off {wake_cases::wake $decay off_current 0.86e-3} "*never off"
fails wake/never_off_negative {wake_cases::wake $decay off_current -0.86e-3} "*never off"
fails wake/leaks_1p5ua {wake_cases::wake $decay off_current 1.5e-6} "*never off"
near wake/leaks_0p5ua {wake_cases::wake $decay off_current 0.5e-6} $decay_answer 10e-9
fails wake/copies_agree_before_edge {wake_cases::wake $decay passive 0} "*agree before the edge*"

# en and the record's length
fails wake/en_never_rises {wake_cases::wake $decay en flat} "en never rises*"
fails wake/en_high_at_start {wake_cases::wake $decay en high} "en is high at the start*"
fails wake/en_falls_again {wake_cases::wake $decay en pulse} "en falls again*"
fails wake/held_off_too_short {wake_cases::wake $decay edge 10e-6} "*held off*"
fails wake/run_too_short {wake_cases::wake $decay end 35e-6} "*run ends*"

# Garbled records and rules
fails wake/four_columns {measure::wake_time {{0 0.9 0.9 0} {1e-6 0.9 0.9 0}} 0.9 $wake_cases::rules} "*not {t on woken en current}*"
fails wake/nan {measure::wake_time {{0 0.9 nan 0 0} {1e-6 0.9 0.9 0 0}} 0.9 $wake_cases::rules} "*not {t on woken en current}*"
fails wake/time_goes_back {measure::wake_time {{1e-6 0.9 0.9 0 0} {0 0.9 0.9 0 0}} 0.9 $wake_cases::rules} "*back in time*"
fails wake/empty {measure::wake_time {} 0.9 $wake_cases::rules} "*two points or more"
fails wake/rule_missing {measure::wake_time [wake_cases::record $decay] 0.9 {band 0.008}} "*rule tail*"

# A run folder of its own, with the operating point's supply current
proc wake_cases::fresh_folder {name supply_ma} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    write_rows [file join $folder op.data] [list [list 0 $supply_ma]]
    return $folder
}

# End to end: wrdata's ten columns, each vector with its own time
proc wake_cases::folder {name rows {supply_ma 0.86}} {
    set folder [fresh_folder $name $supply_ma]
    write_rows [file join $folder wake_up.data] [lmap row $rows {
        lassign $row t on woken en current
        list $t $on $t $woken $t $en $t $current $t 0.86e-3
    }]
    return $folder
}

lassign [figures wake_up [wake_cases::folder wake_decay [wake_cases::record $decay]] SIGNOFF_VDD 1.8] code output
near figures/wake_up_decay {expr {[figure_value $output wake_us]*1e-6}} $decay_answer 10e-9
lassign [figures wake_up [wake_cases::folder wake_never [wake_cases::record {{dt} {expr {0.3}}}]] SIGNOFF_VDD 1.8] code output
equal figures/wake_up_never_wakes_fails {set code} 1
lassign [figures wake_up [wake_cases::folder wake_bias_off [wake_cases::record $decay] 0.002] SIGNOFF_VDD 1.8] code output
equal figures/wake_up_bias_off_at_operating_point_fails {set code} 1
lassign [figures wake_up [wake_cases::folder wake_never_off [wake_cases::record $decay off_current 0.86e-3]] SIGNOFF_VDD 1.8] code output
equal figures/wake_up_never_off_fails {set code} 1
set folder [wake_cases::folder wake_cut {}]
file copy -force [file join $cases wake wake_up_cut.data] [file join $folder wake_up.data]
lassign [figures wake_up $folder SIGNOFF_VDD 1.8] code output
equal figures/wake_up_cut_table_fails {set code} 1
file delete [file join $folder wake_up.data]
lassign [figures wake_up $folder SIGNOFF_VDD 1.8] code output
equal figures/wake_up_missing_table_fails {set code} 1

# Supply ramp with en low: 0 to 1.8 V over 10 us, en high at the supply's level in three
# pulses, the last ending at 9.5 us, and 850 uA while it is high. After it the current falls
# with 0.2 us to rest, or stays on when latched.
proc wake_cases::ramp {rest args} {
    set options [dict merge {latched 0 end 40e-6 pulses {0 1.5e-6 3e-6 5e-6 6.5e-6 9.5e-6}} $args]
    dict with options {}
    set rows {}
    for {set i 0} {$i*20e-9 <= $end + 1e-12} {incr i} {
        set t [expr {$i*20e-9}]
        set supply [expr {1.8*min($t/10e-6, 1.0)}]
        set en 0.0
        foreach {from to} $pulses {
            if {$t >= $from && $t < $to} {
                set en $supply
            }
        }
        set fall [expr {[llength $pulses] ? [lindex $pulses end] : $end}]
        if {$en > 0.0 || $latched} {
            set current 850e-6
        } elseif {$t > $fall} {
            set current [expr {$rest + 850e-6*exp(-($t - $fall)/0.2e-6)}]
        } else {
            set current $rest
        }
        lappend rows [list $t $current $en $supply]
    }
    return $rows
}

near ramp/off_0p3ua {lindex [measure::held_off_current [wake_cases::ramp 0.3e-6] 20e-6 10e-6] 0} 0.3e-6 0.001e-6
near ramp/ramp_end {lindex [measure::held_off_current [wake_cases::ramp 0.3e-6] 20e-6 10e-6] 1} 10e-6 0.03e-6
near ramp/latched_on {lindex [measure::held_off_current [wake_cases::ramp 0.3e-6 latched 1] 20e-6 10e-6] 0} 850e-6 1e-9
fails ramp/en_never_high {measure::held_off_current [wake_cases::ramp 0.3e-6 pulses {}] 20e-6 10e-6} "en never goes high*"
fails ramp/en_high_in_window {measure::held_off_current [wake_cases::ramp 0.3e-6 pulses {0 1.5e-6 35e-6 36e-6}] 20e-6 10e-6} "en is high at*"
fails ramp/record_too_short {measure::held_off_current [wake_cases::ramp 0.3e-6 end 35e-6] 20e-6 10e-6} "*before the window ends*"
fails ramp/three_columns {measure::held_off_current {{0 0 0} {1e-6 0 0}} 20e-6 10e-6} "*not {t current en supply}*"

proc wake_cases::ramp_folder {name rows} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    write_rows [file join $folder enable_ramp.data] [lmap row $rows {
        lassign $row t current en supply
        list $t $current $t $en $t $supply
    }]
    return $folder
}

lassign [figures enable_ramp [wake_cases::ramp_folder ramp_rest [wake_cases::ramp 0.3e-6]]] code output
near figures/enable_ramp_off_ua {figure_value $output off_ua} 0.3 0.001
lassign [figures enable_ramp [wake_cases::ramp_folder ramp_negative [wake_cases::ramp -0.3e-6]]] code output
near figures/enable_ramp_magnitude {figure_value $output off_ua} 0.3 0.001
set folder [wake_cases::ramp_folder ramp_error {}]
file copy -force [file join $cases wake enable_ramp_error.data] [file join $folder enable_ramp.data]
lassign [figures enable_ramp $folder] code output
equal figures/enable_ramp_error_text_fails {set code} 1
file delete [file join $folder enable_ramp.data]
lassign [figures enable_ramp $folder] code output
equal figures/enable_ramp_missing_table_fails {set code} 1

# Fully differential wake-up: the same record as differential outputs, 0.4 V peak, with the
# woken copy's output common mode less vcm as a sixth column. It rests at 3 mV while the copy
# is off and follows [common dt] from the crossing on.
namespace eval wake_cases {
    variable fd_rules [dict merge $rules {common_band 0.02}]
}

proc wake_cases::fd_record {deviation common args} {
    set crossing [expr {[dict get [dict merge {edge 25e-6} $args] edge] + 5e-9}]
    lmap row [wake_cases::record $deviation {*}$args] {
        lassign $row t on woken en current
        set level [expr {$t < $crossing ? 0.003 : [apply $common [expr {$t - $crossing}]]}]
        list $t [expr {$on - 0.9}] [expr {$woken - 0.9}] $en $current $level
    }
}

proc wake_cases::fd_wake {deviation common args} {
    lindex [measure::wake_time [wake_cases::fd_record $deviation $common {*}$args] 0.9 $wake_cases::fd_rules] 0
}

# A common mode 0.3 V off decaying with 1 us reaches 20 mV after 1 us ln 15, later than the
# difference; one decaying with 0.2 us gets there first, so the difference sets the figure.
set common_slow {{dt} {expr {0.3*exp(-$dt/1e-6)}}}
set common_fast {{dt} {expr {0.3*exp(-$dt/0.2e-6)}}}
set common_settled {{dt} {expr {0.003}}}
set common_slow_answer [expr {1e-6*log(15.0)}]

near wake_fd/common_later {wake_cases::fd_wake $decay $common_slow} $common_slow_answer 10e-9
near wake_fd/common_earlier {wake_cases::fd_wake $decay $common_fast} $decay_answer 10e-9
near wake_fd/common_below_vcm {wake_cases::fd_wake $decay {{dt} {expr {-0.3*exp(-$dt/1e-6)}}}} $common_slow_answer 10e-9
near wake_fd/difference_later {wake_cases::fd_wake {{dt} {expr {$dt < 3e-6 ? 0.3 : 0.0}}} $common_slow} 3e-6 15e-9
near wake_fd/common_settled {wake_cases::fd_wake $decay $common_settled} $decay_answer 10e-9
# without the rule the common mode is not read, and the record keeps its five columns
near wake_fd/single_ended_unchanged {lindex [measure::wake_time [wake_cases::record $decay] 0.9 $wake_cases::rules] 0} $decay_answer 10e-9

fails wake_fd/never_wakes {wake_cases::fd_wake {{dt} {expr {0.3}}} $common_fast} "*outputs still differ*never wakes"
fails wake_fd/common_never_settles {wake_cases::fd_wake $decay {{dt} {expr {0.025}}}} "*common mode is still 25 mV*never wakes"
fails wake_fd/common_settles_in_tail {wake_cases::fd_wake $decay {{dt} {expr {$dt < 18.5e-6 ? -0.1 : 0.0}}}} "*common mode is still*"
fails wake_fd/never_off {wake_cases::fd_wake $decay $common_slow off_current 0.86e-3} "*never off"
fails wake_fd/five_columns {measure::wake_time [wake_cases::record $decay] 0.9 $wake_cases::fd_rules} "*not {t on woken en current common}*"
set negative_rules [dict replace $wake_cases::fd_rules common_band -0.02]
fails wake_fd/common_band_negative {measure::wake_time [wake_cases::fd_record $decay $common_slow] 0.9 $negative_rules} "*rule common_band*"

# End to end: wrdata's sixteen columns, each vector with its own time: both copies' outputs
# about vcm = 0.9 V, en, both supply currents, vcm
proc wake_cases::fd_folder {name rows {supply_ma 1.34}} {
    set folder [fresh_folder $name $supply_ma]
    write_rows [file join $folder wake_up.data] [lmap row $rows {
        lassign $row t on woken en current common
        list $t [expr {0.9 + $on/2.0}] $t [expr {0.9 - $on/2.0}] \
            $t [expr {0.9 + $common + $woken/2.0}] $t [expr {0.9 + $common - $woken/2.0}] \
            $t $en $t $current $t 1.34e-3 $t 0.9
    }]
    return $folder
}

lassign [figures fd_wake_up [wake_cases::fd_folder fd_wake_common [wake_cases::fd_record $decay $common_slow]] SIGNOFF_VDD 1.8] code output
near figures/fd_wake_up_common_later {expr {[figure_value $output wake_us]*1e-6}} $common_slow_answer 10e-9
lassign [figures fd_wake_up [wake_cases::fd_folder fd_wake_decay [wake_cases::fd_record $decay $common_fast]] SIGNOFF_VDD 1.8] code output
near figures/fd_wake_up_difference_later {expr {[figure_value $output wake_us]*1e-6}} $decay_answer 10e-9
lassign [figures fd_wake_up [wake_cases::fd_folder fd_wake_never [wake_cases::fd_record {{dt} {expr {0.3}}} $common_fast]] SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_never_wakes_fails {list $code [string match "*never wakes*" $output]} {1 1}
lassign [figures fd_wake_up [wake_cases::fd_folder fd_wake_common_off [wake_cases::fd_record $decay {{dt} {expr {0.025}}}]] SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_common_never_settles_fails {list $code [string match "*common mode is still*" $output]} {1 1}
lassign [figures fd_wake_up [wake_cases::fd_folder fd_wake_never_off [wake_cases::fd_record $decay $common_slow off_current 0.86e-3]] SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_never_off_fails {list $code [string match "*never off*" $output]} {1 1}
lassign [figures fd_wake_up [wake_cases::fd_folder fd_wake_bias_off [wake_cases::fd_record $decay $common_slow] 0.002] SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_bias_off_at_operating_point_fails {set code} 1
set folder [wake_cases::fd_folder fd_wake_apart [wake_cases::fd_record $decay $common_slow]]
set rows [measure::read_table [file join $folder wake_up.data] 16]
write_rows [file join $folder wake_up.data] [lreplace $rows 100 100 [lreplace [lindex $rows 100] 14 14 0.0]]
lassign [figures fd_wake_up $folder SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_vectors_apart_fails {list $code [string match "*different times*" $output]} {1 1}
set folder [wake_cases::fd_folder fd_wake_garbled {}]
file copy -force [file join $cases wake fd_wake_up_garbled.data] [file join $folder wake_up.data]
lassign [figures fd_wake_up $folder SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_garbled_table_fails {list $code [string match "*expected 16 numbers*" $output]} {1 1}
file delete [file join $folder wake_up.data]
lassign [figures fd_wake_up $folder SIGNOFF_VDD 1.8] code output
equal figures/fd_wake_up_missing_table_fails {list $code [string match "*missing data file*" $output]} {1 1}

lassign [figures fd_enable_ramp [wake_cases::ramp_folder fd_ramp_rest [wake_cases::ramp 0.6e-6]]] code output
near figures/fd_enable_ramp_off_ua {figure_value $output off_ua} 0.6 0.001
lassign [figures fd_enable_ramp [wake_cases::ramp_folder fd_ramp_latched [wake_cases::ramp 0.3e-6 latched 1]]] code output
near figures/fd_enable_ramp_latched_on {figure_value $output off_ua} 850.0 0.001
