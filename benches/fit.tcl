# Fits of the real-number model's parameters to transistor runs on pg_core's own ports.

namespace eval fit {
    namespace export *
}

proc fit::pi {} {
    expr {acos(-1)}
}

proc fit::finite {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name is not a finite number: $value"
    }
    return $value
}

# Loop gain

# Unity crossing of T0/((1 + s/w1)(1 + s/w2)) in rad/s, from the quadratic in w^2, in the
# form that keeps its precision when w2 is far above the crossing.
proc fit::two_pole_crossing {t0 w1 w2} {
    if {$t0 <= 1.0} {
        error "a loop with a DC gain of $t0 never crosses unity"
    }
    set a [expr {1.0/($w1*$w1*$w2*$w2)}]
    set b [expr {1.0/($w1*$w1) + 1.0/($w2*$w2)}]
    set c [expr {1.0 - $t0*$t0}]
    set x [expr {-2.0*$c/($b + sqrt($b*$b - 4.0*$a*$c))}]
    expr {sqrt($x)}
}

# Point where |T| first falls to level, interpolated in log f: {f lag}, lag in radians
# and positive, from the phase unwrapped along the sweep.
proc fit::level_point {points level} {
    set previous {}
    set unwrapped 0.0
    foreach point $points {
        lassign $point f t
        set magnitude [measure::cabs $t]
        set phase [measure::cdeg $t]
        if {$previous ne ""} {
            lassign $previous f0 magnitude0 phase0
            set phase [expr {$phase0 + fmod(fmod($phase - $phase0, 360.0) + 540.0, 360.0) - 180.0}]
            if {$magnitude <= $level} {
                set share [expr {log($level/$magnitude0)/log($magnitude/$magnitude0)}]
                set frequency [expr {exp(log($f0) + $share*(log($f) - log($f0)))}]
                set degrees [expr {$phase0 + $share*($phase - $phase0)}]
                return [list $frequency [expr {-$degrees*[pi]/180.0}]]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    error "the loop gain never falls to $level within the sweep"
}

# |T| at the closed-loop -3 dB point of a two-pole loop with the given phase margin and its
# first pole far below the crossing. With the crossing at 1, r = cot(margin) the second pole's
# share and K = sqrt(1 + r^2), |1 + 1/T| = sqrt(2) gives (r/K)^2 y^2 + (1/K^2 - 2r/K) y - 1 = 0
# in y = w^2.
proc fit::closed_loop_level {pm_deg} {
    if {$pm_deg <= 0.0 || $pm_deg > 90.0} {
        error "no closed-loop level for a phase margin of $pm_deg degrees"
    }
    set r [expr {1.0/tan($pm_deg*[pi]/180.0)}]
    set k [expr {sqrt(1.0 + $r*$r)}]
    set a [expr {$r*$r/($k*$k)}]
    set b [expr {1.0/($k*$k) - 2.0*$r/$k}]
    set y [expr {2.0/($b + sqrt($b*$b + 4.0*$a))}]
    expr {$k/sqrt($y*(1.0 + $y*$r*$r))}
}

# Two-pole fit of a measured loop gain, rows of {f {re im}} from measure::loop_gain.
# T0 is the first point. w1 and w2 make the two-pole loop equal to the measured one, in
# magnitude and phase, at the level of |T| where a two-pole loop with the measured phase
# margin has its closed loop 3 dB down (0.71 at 75 degrees, 0.62 at 69). Exactly one
# two-pole loop does, and with p = w/w1, q = w/w2 and K = T0/level, p + q = K sin(lag) and
# pq = 1 - K cos(lag).
#
# The match is made there, and not at the unity crossing, because the nested-Miller loop
# loses phase above its crossing with almost no loss of magnitude (its second and third
# poles are a complex pair near 60 MHz), and no two-pole loop can follow both. Matched at
# unity, the model's 18 dB bandwidth came out 4 to 10% low.
proc fit::loop {points} {
    if {[llength $points] < 10} {
        error "the loop fit needs a sweep, got [llength $points] points"
    }
    foreach point $points {
        foreach value [concat [lindex $point 0] [lindex $point 1]] {
            finite "loop gain value" $value
        }
    }
    set first [lindex $points 0 1]
    set t0 [measure::cabs $first]
    if {abs([measure::cdeg $first]) > 1.0} {
        error "loop gain phase is [format %.2f [measure::cdeg $first]] degrees at the first point:\
            the sweep must start well below the dominant pole"
    }
    lassign [measure::phase_margin $points] pm crossover

    set level [closed_loop_level $pm]
    lassign [level_point $points $level] match lag
    set w [expr {2.0*[pi]*$match}]
    set gain [expr {$t0/$level}]
    set sum [expr {$gain*sin($lag)}]
    set product [expr {1.0 - $gain*cos($lag)}]
    set discriminant [expr {$sum*$sum - 4.0*$product}]
    if {$product <= 0.0 || $discriminant < 0.0} {
        error "no two-pole loop has |T| = [format %.3f $level] at $match Hz with\
            [format %.2f [expr {$lag*180.0/[pi]}]] degrees of lag"
    }
    set root [expr {sqrt($discriminant)}]
    set w1 [expr {$w/(($sum + $root)/2.0)}]
    set w2 [expr {$w/(($sum - $root)/2.0)}]

    set crossing_error [expr {[two_pole_crossing $t0 $w1 $w2]/(2.0*[pi]*$crossover) - 1.0}]
    dict create t0 $t0 w1 $w1 w2 $w2 crossover_hz $crossover pm_deg $pm \
        level $level match_hz $match crossing_error $crossing_error
}

# Network coefficients

# One code from two small-signal runs of the closed loop, rows of {f x_re x_im f in_re in_im
# f fb_re fb_im}: the input source excited (in), then the source between out and fb (series).
# With vx = a vin + b vfb, the series run holds vin at zero and gives b, and the input run
# then gives a. Returns {a b}.
proc fit::coefficients {input series} {
    foreach row [list $input $series] {
        if {[llength $row] != 9} {
            error "network rows need nine columns: $row"
        }
        foreach value $row {
            finite "network value" $value
        }
    }
    lassign $series f x_re x_im - in_re in_im - fb_re fb_im
    if {[measure::cabs [list $fb_re $fb_im]] == 0.0} {
        error "the series run leaves fb still"
    }
    if {[measure::cabs [list $in_re $in_im]] > 1e-9*[measure::cabs [list $fb_re $fb_im]]} {
        error "the input moves in the series run: not a run with the input held"
    }
    set b [measure::cdiv [list $x_re $x_im] [list $fb_re $fb_im]]

    lassign $input f x_re x_im - in_re in_im - fb_re fb_im
    if {[measure::cabs [list $in_re $in_im]] == 0.0} {
        error "the input run leaves the input still"
    }
    set rest [measure::cadd [list $x_re $x_im] \
        [measure::cmul {-1.0 0.0} [measure::cmul $b [list $fb_re $fb_im]]]]
    set a [measure::cdiv $rest [list $in_re $in_im]]

    foreach name {a b} {
        lassign [set $name] re im
        if {abs($im) > 1e-3*abs($re)} {
            error "coefficient $name is not real at [lindex $input 0] Hz: $re $im"
        }
    }
    list [lindex $a 0] [lindex $b 0]
}

# Every code, one row each in the order of the codes. Returns {{a0 b0} {a1 b1} ...}.
proc fit::network {input_rows series_rows} {
    if {[llength $input_rows] != [llength $series_rows]} {
        error "the input and series runs hold [llength $input_rows] and [llength $series_rows] codes"
    }
    set result {}
    foreach input $input_rows series $series_rows {
        lappend result [coefficients $input $series]
    }
    return $result
}

# Slew rate

# Steepest rise and fall of the output on the edges of a step record, rows of {t v}, with
# the input's edge times in edges. Each edge runs to the next one or to the end, and its
# direction is that of the output's whole move. Slopes are taken over a fixed interval so
# that the simulator's own short steps make no spikes. Returns {rise fall} in V/s, positive.
proc fit::slew {rows edges interval} {
    if {[llength $rows] < 10} {
        error "the step record holds [llength $rows] rows"
    }
    foreach row $rows {
        foreach value $row {
            finite "step value" $value
        }
    }
    set t_end [lindex $rows end 0]
    set rise {}
    set fall {}
    foreach start $edges stop [concat [lrange $edges 1 end] $t_end] {
        set count [expr {int(floor(($stop - $start)/$interval))}]
        if {$count < 10} {
            error "the edge at $start s lasts less than ten intervals of $interval s"
        }
        set samples [measure::resample $rows $start [expr {$start + $count*$interval}] $count]
        set move [expr {[lindex $samples end] - [lindex $samples 0]}]
        set direction [expr {$move > 0.0 ? 1.0 : -1.0}]
        set steepest 0.0
        foreach previous [lrange $samples 0 end-1] v [lrange $samples 1 end] {
            set slope [expr {$direction*($v - $previous)/$interval}]
            if {$slope > $steepest} {
                set steepest $slope
            }
        }
        if {$direction > 0.0} {
            lappend rise $steepest
        } else {
            lappend fall $steepest
        }
    }
    if {[llength $rise] != 1 || [llength $fall] != 1} {
        error "the step record needs one rising and one falling edge, found [llength $rise] and [llength $fall]"
    }
    list [lindex $rise 0] [lindex $fall 0]
}

# Clipping

# Output levels of an overdriven DC sweep, rows of {vin vout} in either order of vin.
# Both ends must be flat (slope under a tenth of the steepest), or the sweep has not
# reached clipping. Returns {low high}.
proc fit::clip {rows} {
    if {[llength $rows] < 8} {
        error "the clipping sweep holds [llength $rows] rows"
    }
    foreach row $rows {
        foreach value $row {
            finite "clipping value" $value
        }
    }
    set rows [lsort -real -index 0 $rows]
    set slopes {}
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        set step [expr {[lindex $row 0] - [lindex $previous 0]}]
        if {$step <= 0.0} {
            error "the clipping sweep repeats the input [lindex $row 0]"
        }
        lappend slopes [expr {abs([lindex $row 1] - [lindex $previous 1])/$step}]
    }
    set steepest [tcl::mathfunc::max {*}$slopes]
    foreach end {0 end} {
        if {[lindex $slopes $end] > 0.1*$steepest} {
            error "the output is not clipped at the [expr {$end eq 0 ? "low" : "high"}] end of the input sweep"
        }
    }
    set outputs [lmap row $rows {lindex $row 1}]
    list [tcl::mathfunc::min {*}$outputs] [tcl::mathfunc::max {*}$outputs]
}

# Model against transistors

# The larger relative error in percent of values against a reference, sign dropped
proc fit::worst_error_pct {reference values} {
    finite reference $reference
    if {$reference == 0.0} {
        error "no relative error against a reference of zero"
    }
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set worst 0.0
    foreach value $values {
        finite value $value
        set worst [expr {max($worst, 100.0*abs($value - $reference)/abs($reference))}]
    }
    return $worst
}
