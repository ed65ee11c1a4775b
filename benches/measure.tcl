# Measurements on the tables that the benches write with ngspice's wrdata.
# Every proc raises an error on a missing, short or garbled input; none returns a default.

namespace eval measure {
    namespace export *
}

# Table reading

proc measure::read_text {path} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# True for a number that is neither NaN nor infinite
proc measure::finite {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
        && ![string match -nocase *inf* $text]}
}

proc measure::write_table {path rows {format %.10g}} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format $format $value}] " "]
    }
    close $channel
}

# One row of numbers a line, exactly ncols of them. wrdata pads with spaces.
proc measure::read_table {path ncols} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "$path line $number: expected $ncols numbers, found [llength $fields]"
        }
        set row {}
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Picks columns out of every row, for example {0 1 2} for the first complex vector.
proc measure::columns {rows indices} {
    set result {}
    foreach row $rows {
        set picked {}
        foreach index $indices {
            lappend picked [lindex $row $index]
        }
        lappend result $picked
    }
    return $result
}

# Complex numbers as {re im}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0.0} {
        error "division by a zero complex value"
    }
    list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]
}

proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc measure::cdeg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])*180.0/acos(-1)}
}

proc measure::db {magnitude} {
    if {$magnitude <= 0.0} {
        error "no dB value for magnitude $magnitude"
    }
    expr {20.0*log10($magnitude)}
}

# Ratio of two ac vectors: rows of {f re_a im_a f re_b im_b}, as wrdata writes v(a) v(b).
# Returns rows of {f {re im}}.
proc measure::ac_ratio {rows} {
    set result {}
    foreach row $rows {
        if {[llength $row] != 6} {
            error "ac row needs six columns: $row"
        }
        lassign $row f ar ai f2 br bi
        if {$f != $f2} {
            error "ac row has two frequencies: $f and $f2"
        }
        lappend result [list $f [cdiv [list $ar $ai] [list $br $bi]]]
    }
    return $result
}

# Gain and bandwidth

# Pin-to-pin gain at 100 kHz minus exactly 0, 6, 12 or 18 dB.
proc measure::gain_error_db {rows code} {
    if {$code ni {0 1 2 3}} {
        error "gain code must be 0 to 3, not $code"
    }
    set found {}
    foreach point [ac_ratio $rows] {
        lassign $point f ratio
        if {abs($f - 1e5) <= 1e-3} {
            set found $ratio
        }
    }
    if {$found eq ""} {
        error "no point at 100 kHz"
    }
    expr {[db [cabs $found]] - 6.0*$code}
}

# -3 dB frequency below the gain of the first point, interpolated in log f.
proc measure::f3db_mhz {rows} {
    set points [ac_ratio $rows]
    if {[llength $points] < 2} {
        error "bandwidth needs a sweep"
    }
    set reference [db [cabs [lindex $points 0 1]]]
    set previous {}
    foreach point $points {
        lassign $point f ratio
        set level [expr {[db [cabs $ratio]] - $reference}]
        if {$level <= -3.0} {
            if {$previous eq ""} {
                error "the sweep starts below -3 dB"
            }
            lassign $previous f0 level0
            set share [expr {(-3.0 - $level0)/($level - $level0)}]
            set logf [expr {log10($f0) + $share*(log10($f) - log10($f0))}]
            return [expr {pow(10.0, $logf)/1e6}]
        }
        set previous [list $f $level]
    }
    error "the response never falls 3 dB within the sweep"
}

# Loop gain

# Middlebrook's combination of the voltage and current return ratios.
# tv and ti are complex {re im}: tv = -v(driver)/v(load), ti = i(into driver)/i(into load).
proc measure::middlebrook {tv ti} {
    set numerator [cadd [cmul $tv $ti] {-1.0 0.0}]
    set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
    cdiv $numerator $denominator
}

# Loop gain from the two injection runs.
# voltage_rows: {f re im f re im} of v(out) v(fb) with the voltage source between them;
# current_rows: {f re im} of i(vinj) (current from fb into out) for 1 A injected into fb.
# Returns rows of {f {re im}}.
proc measure::loop_gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "voltage and current runs differ in length"
    }
    set result {}
    foreach vrow $voltage_rows irow $current_rows {
        if {[llength $vrow] != 6 || [llength $irow] != 3} {
            error "loop rows need six and three columns"
        }
        lassign $vrow f dre dim f2 lre lim
        lassign $irow f3 xre xim
        if {$f != $f2 || $f != $f3} {
            error "loop rows at different frequencies: $f $f2 $f3"
        }
        set tv [cdiv [list [expr {-$dre}] [expr {-$dim}]] [list $lre $lim]]
        set into_driver [list $xre $xim]
        set into_load [list [expr {1.0 - $xre}] [expr {-$xim}]]
        set ti [cdiv $into_driver $into_load]
        lappend result [list $f [middlebrook $tv $ti]]
    }
    return $result
}

# Phases in degrees, shifted by whole turns so that no step between points exceeds 180 degrees.
proc measure::unwrap {phases} {
    set result {}
    foreach phase $phases {
        if {[llength $result] > 0} {
            set phase [expr {$phase - 360.0*round(($phase - [lindex $result end])/360.0)}]
        }
        lappend result $phase
    }
    return $result
}

# Loop gain points {f {re im}} as rows of {f dB degrees}, phase unwrapped from the first point
proc measure::loop_curve {points} {
    set phases [unwrap [lmap point $points {cdeg [lindex $point 1]}]]
    lmap point $points phase $phases {
        list [lindex $point 0] [db [cabs [lindex $point 1]]] $phase
    }
}

# Phase margin at the first fall of |T| through 1, with the phase unwrapped from the first point.
# Returns {pm_deg crossover_hz}.
proc measure::phase_margin {points} {
    if {[llength $points] < 2} {
        error "phase margin needs a sweep"
    }
    set first [lindex $points 0 1]
    if {[cabs $first] <= 1.0} {
        error "loop gain is below 1 at the first point"
    }
    # A negative-feedback loop starts between 0 and -90 degrees; one that starts between
    # +90 and 180 degrees is a positive-feedback loop.
    set start [cdeg $first]
    if {$start > 30.0 || $start < -135.0} {
        error "loop gain phase is [format %.1f $start] degrees at the first point: not negative feedback"
    }
    set unwrapped [cdeg $first]
    set previous {}
    foreach point $points {
        lassign $point f t
        set phase [cdeg $t]
        if {$previous ne ""} {
            set step [expr {$phase - [lindex $previous 2]}]
            while {$step > 180.0} {set step [expr {$step - 360.0}]}
            while {$step < -180.0} {set step [expr {$step + 360.0}]}
            set unwrapped [expr {[lindex $previous 3] + $step}]
        }
        set level [db [cabs $t]]
        if {$previous ne "" && $level <= 0.0} {
            lassign $previous f0 level0 raw0 phase0
            set share [expr {(0.0 - $level0)/($level - $level0)}]
            set crossing [expr {pow(10.0, log10($f0) + $share*(log10($f) - log10($f0)))}]
            set phase_at [expr {$phase0 + $share*($unwrapped - $phase0)}]
            return [list [expr {180.0 + $phase_at}] $crossing]
        }
        set previous [list $f $level $phase $unwrapped]
    }
    error "loop gain never falls through 1 within the sweep"
}

# Transient records

# Uniform resampling of {t v} rows by linear interpolation, from t0 to t1 in n steps (n points).
proc measure::resample {rows t0 t1 n} {
    set tfirst [lindex $rows 0 0]
    set tlast [lindex $rows end 0]
    if {$t0 < $tfirst - 1e-15 || $t1 > $tlast + 1e-15 || $t1 <= $t0} {
        error "window $t0 to $t1 lies outside the record $tfirst to $tlast"
    }
    set samples {}
    set index 0
    set count [llength $rows]
    set step [expr {($t1 - $t0)/$n}]
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$t0 + $k*$step}]
        while {$index < $count - 2 && [lindex $rows [expr {$index + 1}] 0] < $t} {
            incr index
        }
        lassign [lindex $rows $index] ta va
        lassign [lindex $rows [expr {$index + 1}]] tb vb
        if {$tb == $ta} {
            lappend samples $vb
        } else {
            lappend samples [expr {$va + ($vb - $va)*($t - $ta)/($tb - $ta)}]
        }
    }
    return $samples
}

# Complex amplitude of harmonic k over an integer number of periods of uniform samples.
proc measure::harmonic {samples periods k} {
    set n [llength $samples]
    set omega [expr {2.0*acos(-1)*$k*$periods/$n}]
    set re 0.0
    set im 0.0
    set i 0
    foreach v $samples {
        set re [expr {$re + $v*cos($omega*$i)}]
        set im [expr {$im - $v*sin($omega*$i)}]
        incr i
    }
    list [expr {2.0*$re/$n}] [expr {2.0*$im/$n}]
}

# Harmonics 2 to last of the last `periods` periods of {t v} rows at f0, in dBc.
proc measure::harmonic_levels {rows f0 periods {last 9}} {
    set t1 [lindex $rows end 0]
    set t0 [expr {$t1 - $periods/$f0}]
    set samples [resample $rows $t0 $t1 [expr {$periods*256*$last/8}]]
    set fundamental [cabs [harmonic $samples $periods 1]]
    if {$fundamental <= 0.0} {
        error "no fundamental at $f0 Hz"
    }
    set levels {}
    for {set k 2} {$k <= $last} {incr k} {
        set level [expr {[cabs [harmonic $samples $periods $k]]/$fundamental}]
        if {$level <= 0.0} {
            error "harmonic $k is exactly zero, which no simulation gives"
        }
        lappend levels [db $level]
    }
    return $levels
}

# THD of the last `periods` periods of {t v} rows at f0, harmonics 2 to last.
proc measure::thd_dbc {rows f0 periods {last 9}} {
    set power 0.0
    foreach level [harmonic_levels $rows $f0 $periods $last] {
        set power [expr {$power + pow(10.0, $level/10.0)}]
    }
    expr {10.0*log10($power)}
}

# Complex amplitude of the tone at f0 over the last `periods` periods.
proc measure::tone_phasor {rows f0 periods} {
    set t1 [lindex $rows end 0]
    set t0 [expr {$t1 - $periods/$f0}]
    harmonic [resample $rows $t0 $t1 [expr {$periods*512}]] $periods 1
}

# Amplitude of the tone at f0 over the last `periods` periods.
proc measure::tone_amplitude {rows f0 periods} {
    cabs [tone_phasor $rows $f0 $periods]
}

# Time average of {t v} rows between t0 and t1: the plain mean of 4096 evenly spaced samples,
# each interpolated linearly between the simulator's own points.
proc measure::mean_between {rows t0 t1} {
    set samples [resample $rows $t0 $t1 4096]
    set sum 0.0
    foreach v $samples {
        set sum [expr {$sum + $v}]
    }
    expr {$sum/[llength $samples]}
}

# The first time that {t v} falls through level, interpolated between the points around it.
proc measure::first_fall {rows level} {
    set previous {}
    foreach row $rows {
        if {[llength $row] != 2 || ![finite [lindex $row 0]] || ![finite [lindex $row 1]]} {
            error "record row is not {t v}: $row"
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            lassign $row t1 v1
            if {$v0 > $level && $v1 <= $level} {
                return [expr {$t0 + ($v0 - $level)/($v0 - $v1)*($t1 - $t0)}]
            }
        }
        set previous $row
    }
    error "the record never falls through $level"
}

# Mean of {t v} between t0 and t1 on a record that must be flat there: the means of the
# window's first and last quarters may differ by drift times the window's mean, or by floor
# where that is more.
proc measure::steady_mean {rows t0 t1 drift floor} {
    if {![finite $drift] || $drift <= 0.0 || ![finite $floor] || $floor < 0.0} {
        error "drift must be positive and floor not negative: $drift, $floor"
    }
    set mean [mean_between $rows $t0 $t1]
    set quarter [expr {($t1 - $t0)/4.0}]
    set first [mean_between $rows $t0 [expr {$t0 + $quarter}]]
    set last [mean_between $rows [expr {$t1 - $quarter}] $t1]
    if {abs($last - $first) > max($drift*abs($mean), $floor)} {
        error [format "the record moves from %.4g to %.4g across the window: not steady" $first $last]
    }
    return $mean
}

# Start-up settling: the last time after t_ref that {t v} lies outside tol of its final value.
# The final value is the mean over the last 5% of the record. Returns {seconds_after_t_ref final}.
proc measure::settle_time {rows t_ref tol} {
    set tend [lindex $rows end 0]
    if {$tend <= $t_ref} {
        error "record ends before the reference time"
    }
    set window_start [expr {$tend - 0.05*($tend - $t_ref)}]
    set final [mean_between $rows $window_start $tend]
    if {$final == 0.0} {
        error "final value is zero"
    }
    set band [expr {abs($tol*$final)}]

    # The last 5% of the record must be flat to a fifth of the band, or nothing has settled.
    foreach row $rows {
        if {[lindex $row 0] >= $window_start && abs([lindex $row 1] - $final) > $band/5.0} {
            error "the record still moves at its end: not settled"
        }
    }
    list [expr {[last_outside $rows $t_ref $final $band] - $t_ref}] $final
}

# The last time at or after t_ref that {t v} lies more than band from center, else t_ref.
proc measure::last_outside {rows t_ref center band} {
    set last $t_ref
    foreach row $rows {
        lassign $row t v
        if {$t >= $t_ref && abs($v - $center) > $band} {
            set last $t
        }
    }
    return $last
}

# Settling of a deviation into an absolute band: the last time after t_ref that {t v} lies
# more than band from zero. Returns {seconds_after_t_ref settled}, where settled is 0 when
# the record still lies outside the band at its end.
proc measure::settle_within {rows t_ref band} {
    if {![finite $band] || $band <= 0.0} {
        error "settling band must be a positive number, not $band"
    }
    if {[llength $rows] < 2} {
        error "settling needs a record of two points or more"
    }
    foreach row $rows {
        if {[llength $row] != 2 || ![finite [lindex $row 0]] || ![finite [lindex $row 1]]} {
            error "settling record row is not {t v}: $row"
        }
    }
    if {[lindex $rows end 0] <= $t_ref} {
        error "record ends before the reference time"
    }
    set last [last_outside $rows $t_ref 0.0 $band]
    list [expr {$last - $t_ref}] [expr {abs([lindex $rows end 1]) <= $band}]
}

# Root-sum-square of noise densities by group. Each name goes to the first group whose
# glob pattern matches it, else to "other". groups: {group pattern ...}.
# Returns {group rss ...} in the order of the groups, "other" last, empty groups left out.
proc measure::rss_by_group {pairs groups} {
    if {[llength $pairs] % 2 || [llength $groups] % 2} {
        error "rss_by_group needs name and value pairs"
    }
    array set power {}
    foreach {name value} $pairs {
        set target other
        foreach {group pattern} $groups {
            if {[string match $pattern $name]} {
                set target $group
                break
            }
        }
        if {![info exists power($target)]} {
            set power($target) 0.0
        }
        set power($target) [expr {$power($target) + $value*$value}]
    }
    set result {}
    foreach group [concat [dict keys $groups] other] {
        if {[info exists power($group)]} {
            lappend result $group [expr {sqrt($power($group))}]
        }
    }
    return $result
}

# Input noise density at 1 MHz in nV/rtHz from ngspice's inoise_spectrum, one point {f v}.
proc measure::noise_nv {rows} {
    if {[llength $rows] != 1 || abs([lindex $rows 0 0] - 1e6) > 1e-3} {
        error "the noise table must hold the one point at 1 MHz"
    }
    set density [lindex $rows 0 1]
    if {$density <= 0.0} {
        error "noise density is not positive: $density"
    }
    expr {$density*1e9}
}

# The smallest or largest of named values: {name value ...} pairs in any order.
# Returns {name value}.
proc measure::extreme {pairs direction} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "extreme needs name and value pairs"
    }
    if {$direction ni {smallest largest}} {
        error "direction must be smallest or largest"
    }
    set sign [expr {$direction eq "smallest" ? 1.0 : -1.0}]
    set best_name {}
    set best_value {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {$best_value eq "" || $sign*$value < $sign*$best_value} {
            set best_name $name
            set best_value $value
        }
    }
    list $best_name $best_value
}

# Values that ngspice prints as "name = value", one a line, into {name value ...} pairs.
proc measure::read_printed {path} {
    set pairs {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path line $number: not a 'name = number' line: $line"
        }
        lappend pairs $name [expr {double($value)}]
    }
    if {[llength $pairs] == 0} {
        error "$path holds no values"
    }
    return $pairs
}

# Drain currents from ngspice's `print all` after an operating point with savecurrents, as
# {device amperes ...}. A device is its instance path, for example xdut.xbias.xmsense. Lines of
# other vectors are passed over, and the empty ones that ngspice prints for them too.
proc measure::drain_currents {path} {
    set pairs {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^\s*@m\.(\S+)\.msky130_fd_pr__\w+\[id\]\s*=\s*(.*?)\s*$} $line -> device value]} {
            continue
        }
        if {![finite $value]} {
            error "$path line $number: drain current of $device is not a number: $value"
        }
        lappend pairs $device [expr {double($value)}]
    }
    if {[llength $pairs] == 0} {
        error "$path holds no drain currents"
    }
    return $pairs
}

# The count largest magnitudes of named values, largest first, as {name value ...}
proc measure::largest {pairs count} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "largest needs name and value pairs"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a positive whole number, not $count"
    }
    set entries {}
    foreach {name value} $pairs {
        if {![finite $value]} {
            error "$name is not a number: $value"
        }
        lappend entries [list $name $value]
    }
    set sorted [lsort -decreasing -command {apply {{a b} {
        set x [expr {abs([lindex $a 1])}]
        set y [expr {abs([lindex $b 1])}]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}} $entries]
    concat {*}[lrange $sorted 0 [expr {$count - 1}]]
}

# Fully differential measurements

# Each pair of vectors (the p leg, then the n leg) as their difference or sum. rows hold the
# vectors as wrdata writes them, each with its own scale column: width 2 for a transient,
# 3 for an ac vector. Returns rows of half as many vectors, each with its scale.
proc measure::combine_legs {rows width mode} {
    if {$width ni {2 3}} {
        error "vector width must be 2 (real) or 3 (complex), not $width"
    }
    if {$mode ni {difference sum}} {
        error "legs combine by difference or sum, not $mode"
    }
    if {[llength $rows] == 0} {
        error "no rows to combine"
    }
    set sign [expr {$mode eq "difference" ? -1.0 : 1.0}]
    set pair [expr {2*$width}]
    set result {}
    foreach row $rows {
        set count [llength $row]
        if {$count == 0 || $count % $pair} {
            error "a row of $count columns is no whole number of leg pairs"
        }
        set combined {}
        for {set i 0} {$i < $count} {incr i $pair} {
            set p [lrange $row $i [expr {$i + $width - 1}]]
            set n [lrange $row [expr {$i + $width}] [expr {$i + $pair - 1}]]
            foreach value [concat $p $n] {
                if {![finite $value]} {
                    error "not a number in a leg: $value"
                }
            }
            if {[lindex $p 0] != [lindex $n 0]} {
                error "legs at different scale points: [lindex $p 0] and [lindex $n 0]"
            }
            lappend combined [lindex $p 0]
            for {set k 1} {$k < $width} {incr k} {
                lappend combined [expr {[lindex $p $k] + $sign*[lindex $n $k]}]
            }
        }
        lappend result $combined
    }
    return $result
}

# A gain whose phase lies nearer 180 than 0 degrees has its sign swapped.
proc measure::non_inverting {ratio what} {
    set phase [cdeg $ratio]
    if {abs($phase) >= 90.0} {
        error "$what has a phase of [format %.1f $phase] degrees: the gain is inverting"
    }
    return $ratio
}

# Complex ratio of the tones at f0 in two records that end together, over the last periods.
proc measure::tone_ratio {out_rows in_rows f0 periods} {
    if {[lindex $out_rows end 0] != [lindex $in_rows end 0]} {
        error "the two records end at different times"
    }
    cdiv [tone_phasor $out_rows $f0 $periods] [tone_phasor $in_rows $f0 $periods]
}

# Loop gain of one mode of a fully differential loop, from Middlebrook injection in both legs
# at once. voltage_rows hold v(outp) v(outn) v(fbp) v(fbn) and current_rows i(vinjp) i(vinjn).
# Each leg takes half a volt, then half an ampere, opposite in the two legs for the
# differential mode and alike for the common mode, so the difference or the sum of the legs
# is the unit injection that loop_gain expects.
proc measure::fd_loop_gain {voltage_rows current_rows mode} {
    set modes {differential difference common sum}
    if {![dict exists $modes $mode]} {
        error "loop mode must be differential or common, not $mode"
    }
    set combine [dict get $modes $mode]

    # injection pattern, exact to rounding
    foreach row $voltage_rows {
        if {[llength $row] != 12} {
            error "loop voltage rows need twelve columns"
        }
        lassign $row f outp_re outp_im f1 outn_re outn_im f2 fbp_re fbp_im f3 fbn_re fbn_im
        set p [list [expr {$fbp_re - $outp_re}] [expr {$fbp_im - $outp_im}]]
        set n [list [expr {$fbn_re - $outn_re}] [expr {$fbn_im - $outn_im}]]
        set difference [cabs [cadd $p [cmul $n {-1.0 0.0}]]]
        set sum [cabs [cadd $p $n]]
        if {$combine eq "difference"} {
            lassign [list $difference $sum] wanted unwanted
        } else {
            lassign [list $sum $difference] wanted unwanted
        }
        if {$wanted == 0.0 || $unwanted > 1e-6*$wanted} {
            error "the injection at [format %g $f] Hz is not of the $mode mode"
        }
    }
    loop_gain [combine_legs $voltage_rows 3 $combine] [combine_legs $current_rows 3 $combine]
}

# Differential input noise in nV/rtHz at 1 MHz. ngspice refers its input noise to its one
# input source, so it is scaled by the differential source voltage (p leg minus n leg) per
# volt of that source, from source_rows of v(srcp) v(srcn) at 1 MHz.
proc measure::differential_noise_nv {noise_rows source_rows} {
    set source [combine_legs $source_rows 3 difference]
    if {[llength $source] != 1 || abs([lindex $source 0 0] - 1e6) > 1e-3} {
        error "the source table must hold the one point at 1 MHz"
    }
    set per_volt [cabs [lrange [lindex $source 0] 1 2]]
    if {$per_volt == 0.0} {
        error "the noise source does not drive the differential input"
    }
    expr {[noise_nv $noise_rows]*$per_volt}
}

# Rejection of a disturbance in dB, referred to the differential input: the differential
# gain over the differential output per volt of the disturbance. outp and outn are the
# outputs' responses to the disturbance, all values complex.
# Identical halves cancel in outp - outn down to the solver's rounding (about 1e-13 of the
# outputs' own response, where mismatch leaves 1e-4 or more), so the differential response
# is taken as at least 1e-9 of the outputs' own response. A rejection read at that floor is
# a bound, and the proc returns {dB bounded} with bounded 1.
proc measure::rejection_db {gain outp outn disturbance} {
    set disturbance_size [cabs $disturbance]
    if {$disturbance_size == 0.0} {
        error "the disturbance is zero"
    }
    set single [expr {([cabs $outp] + [cabs $outn])/2.0/$disturbance_size}]
    if {$single == 0.0} {
        error "the outputs do not respond to the disturbance at all"
    }
    set leak [expr {[cabs [cadd $outp [cmul $outn {-1.0 0.0}]]]/$disturbance_size}]
    set floor [expr {1e-9*$single}]
    set bounded [expr {$leak < $floor}]
    set leak [expr {max($leak, $floor)}]
    list [db [expr {[cabs $gain]/$leak}]] $bounded
}

# Phase lag in degrees of a transfer at frequency f, from points {f {re im}}, against its ideal
# sign (1 for a non-inverting path, -1 for an inverting one), interpolated in log f between
# the two points around f. A lag is positive; a path of the wrong sign reads near 180.
proc measure::lag_at {points f sign} {
    if {$sign != 1 && $sign != -1} {
        error "sign must be 1 or -1, not $sign"
    }
    if {[llength $points] < 2} {
        error "a lag needs a sweep"
    }
    set previous {}
    foreach point $points {
        if {[llength $point] != 2 || [llength [lindex $point 1]] != 2} {
            error "lag point is not {f {re im}}: $point"
        }
        lassign $point fi value
        set lag [expr {-[cdeg [cmul $value [list [expr {double($sign)}] 0.0]]]}]
        if {$previous ne ""} {
            lassign $previous f0 lag0
            if {$f0 <= $f && $f <= $fi} {
                set step [expr {$lag - $lag0}]
                while {$step > 180.0} {set step [expr {$step - 360.0}]}
                while {$step < -180.0} {set step [expr {$step + 360.0}]}
                set share [expr {(log10($f) - log10($f0))/(log10($fi) - log10($f0))}]
                return [expr {$lag0 + $share*$step}]
            }
        }
        set previous [list $fi $lag]
    }
    error "[format %g $f] Hz lies outside the sweep"
}

# The single pole that lags by this much at a frequency, as a multiple of that frequency
proc measure::pole_ratio {lag_deg} {
    if {$lag_deg <= 0.0 || $lag_deg >= 90.0} {
        error "no single pole lags by [format %.3g $lag_deg] degrees"
    }
    expr {1.0/tan($lag_deg*acos(-1.0)/180.0)}
}

# A lag read at two frequencies split into a zero below and a pole above them:
# tan(lag) = fz/f + f/fp for small angles, solved from the two readings. Returns {fz fp} in Hz.
proc measure::split_lag {lag1 f1 lag2 f2} {
    if {$f1 <= 0.0 || $f2 <= $f1} {
        error "split_lag needs 0 < f1 < f2"
    }
    set t1 [expr {tan($lag1*acos(-1.0)/180.0)}]
    set t2 [expr {tan($lag2*acos(-1.0)/180.0)}]
    # t = fz*(1/f) + q*f, q = 1/fp
    set det [expr {1.0/$f1*$f2 - $f1/$f2}]
    set fz [expr {($t1*$f2 - $t2*$f1)/$det}]
    set q [expr {(1.0/$f1*$t2 - 1.0/$f2*$t1)/$det}]
    if {$fz <= 0.0 || $q <= 0.0} {
        error "the lags [format %.3g $lag1] and [format %.3g $lag2] degrees are no zero below and pole above"
    }
    list $fz [expr {1.0/$q}]
}

# A record of two rows or more, each of these columns as finite numbers, in time order
proc measure::check_record {rows columns what} {
    if {[llength $rows] < 2} {
        error "the $what record needs two points or more"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "$what record row is not {$columns}: $row"
        }
        foreach value $row {
            if {![finite $value]} {
                error "$what record row is not {$columns}: $row"
            }
        }
        if {$previous ne "" && [lindex $row 0] < $previous} {
            error "$what record goes back in time at [lindex $row 0] s"
        }
        set previous [lindex $row 0]
    }
}

# Wake-up from power-down against an always-on copy driven alike. rows: {t on woken en
# current}, the two outputs, the woken copy's en and its supply current. en must start low
# and rise once through threshold. rules: band (V), tail (s), off_current (A), before and
# after (s), the least time held off before the edge and run past it. With the rule
# common_band (V), each row ends with the woken copy's output common mode less vcm, which
# must also come within common_band for good.
# Returns {seconds_after_edge edge_time current_before_edge}. Raises an error for a copy
# that never wakes, was never off, or a record too short to tell.
proc measure::wake_time {rows threshold rules} {
    set keys {band tail off_current before after}
    set columns {t on woken en current}
    if {[dict exists $rules common_band]} {
        lappend keys common_band
        lappend columns common
    }
    foreach key $keys {
        if {![dict exists $rules $key] || ![finite [dict get $rules $key]]
                || [dict get $rules $key] <= 0.0} {
            error "wake-up rule $key must be a positive number"
        }
    }
    dict with rules {}
    check_record $rows $columns wake-up

    # en's rising edge, interpolated
    if {[lindex $rows 0 3] >= $threshold} {
        error "en is high at the start of the record, so the copy was never held off"
    }
    set edge {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous ta - - ea
        lassign $row tb - - eb
        if {$edge eq "" && $ea < $threshold && $eb >= $threshold} {
            set edge [expr {$ta + ($tb - $ta)*($threshold - $ea)/($eb - $ea)}]
        } elseif {$edge ne "" && $eb < $threshold} {
            error "en falls again at $tb s, after its edge"
        }
        set previous $row
    }
    if {$edge eq ""} {
        error "en never rises through $threshold V"
    }
    set start [lindex $rows 0 0]
    set end [lindex $rows end 0]
    if {$edge - $start < $before} {
        error [format "the copy is held off for %.3g us before its edge, under %.3g us" \
            [expr {($edge - $start)*1e6}] [expr {$before*1e6}]]
    }
    if {$end - $edge < $after} {
        error [format "the run ends %.3g us after the edge, under %.3g us" \
            [expr {($end - $edge)*1e6}] [expr {$after*1e6}]]
    }

    # The woken copy must have been off
    set current [expr {abs([mean_between [columns $rows {0 4}] [expr {$edge - $before}] $edge])}]
    if {$current > $off_current} {
        error [format "the woken copy drew %.4g uA before its edge, above %.4g uA: it was never off" \
            [expr {$current*1e6}] [expr {$off_current*1e6}]]
    }

    # The outputs must differ before the edge
    set differed_before 0
    foreach row $rows {
        lassign $row t on woken
        if {$t < $edge && abs($on - $woken) > $band} {
            set differed_before 1
            break
        }
    }
    if {!$differed_before} {
        error "the outputs agree before the edge, so there is no power-down to wake from"
    }

    set difference [lmap row $rows {
        list [lindex $row 0] [expr {[lindex $row 1] - [lindex $row 2]}]
    }]
    lassign [last_beyond $difference $edge $band [expr {$end - $tail}]] last worst_tail
    if {$worst_tail > $band} {
        error [format "the outputs still differ by %.3g mV in the last %.3g us of the run: the copy never wakes" \
            [expr {$worst_tail*1e3}] [expr {$tail*1e6}]]
    }
    if {[info exists common_band]} {
        lassign [last_beyond [columns $rows {0 5}] $edge $common_band [expr {$end - $tail}]] \
            common_last worst_tail
        if {$worst_tail > $common_band} {
            error [format "the output common mode is still %.3g mV from vcm in the last %.3g us of the run: the copy never wakes" \
                [expr {$worst_tail*1e3}] [expr {$tail*1e6}]]
        }
        if {$common_last ne "" && ($last eq "" || $common_last > $last)} {
            set last $common_last
        }
    }
    if {$last eq ""} {
        set seconds 0.0
    } else {
        set seconds [expr {max($last - $edge, 0.0)}]
    }
    list $seconds $edge $current
}

# The last time at or after from that {t v} lies more than band from zero, interpolated back
# to the band where the next point lies inside it, or "" if it never does; and the largest
# magnitude from tail_start on. Returns {last largest_in_tail}.
proc measure::last_beyond {rows from band tail_start} {
    set last {}
    set worst_tail 0.0
    set previous {}
    foreach row $rows {
        lassign $row t v
        set magnitude [expr {abs($v)}]
        if {$t >= $from} {
            if {$magnitude > $band} {
                set last [list $t $magnitude]
            } elseif {$last ne "" && [lindex $last 0] == [lindex $previous 0]} {
                lassign $previous ta ma
                set last [list [expr {$ta + ($t - $ta)*($ma - $band)/($ma - $magnitude)}] $band]
            }
            if {$t >= $tail_start} {
                set worst_tail [expr {max($worst_tail, $magnitude)}]
            }
        }
        set previous [list $t $magnitude]
    }
    list [lindex $last 0] $worst_tail
}

# Supply current of an IP held off through a supply ramp. rows: {t current en supply}. The
# ramp ends where the supply first reaches its final value within 0.1%, and the current is
# averaged over window seconds from after seconds later, with en low throughout. en must
# have been high (above half the supply) at some point of the ramp.
# Returns {current ramp_end peak_current_while_en_high}.
proc measure::held_off_current {rows after window} {
    if {![finite $after] || $after < 0.0 || ![finite $window] || $window <= 0.0} {
        error "after must not be negative and window must be positive: $after, $window"
    }
    check_record $rows {t current en supply} ramp
    set final [lindex $rows end 3]
    if {$final <= 0.0} {
        error "the supply ends at $final V"
    }
    foreach row $rows {
        if {abs([lindex $row 3] - $final) <= 1e-3*$final} {
            set ramp_end [lindex $row 0]
            break
        }
    }

    set peak {}
    foreach row $rows {
        lassign $row t current en supply
        if {$t > $ramp_end} break
        if {$supply > 0.0 && $en > $supply/2.0} {
            if {$peak eq "" || abs($current) > $peak} {
                set peak [expr {abs($current)}]
            }
        }
    }
    if {$peak eq ""} {
        error "en never goes high during the ramp"
    }

    set t0 [expr {$ramp_end + $after}]
    set t1 [expr {$t0 + $window}]
    if {[lindex $rows end 0] < $t1} {
        error [format "the record ends at %.4g us, before the window ends at %.4g us" \
            [expr {[lindex $rows end 0]*1e6}] [expr {$t1*1e6}]]
    }
    foreach row $rows {
        lassign $row t current en supply
        if {$t >= $t0 && $t <= $t1 && $en > $supply/2.0} {
            error [format "en is high at %.4g us, inside the window" [expr {$t*1e6}]]
        }
    }
    list [mean_between [columns $rows {0 1}] $t0 $t1] $ramp_end $peak
}
