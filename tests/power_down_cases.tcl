# Power-down current and leakage by device (benches/measure.tcl, figures.tcl)

namespace eval power_down_cases {}

proc power_down_cases::folder {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A power_down.data record every 20 ns: 850 uA with en at 1.8 V until edge, then en at 0 and
# off plus a 300 uA fall with a 0.2 us time constant, plus tail exp(-(t - edge)/tau).
# sign -1 writes the current as ngspice's i(vsupply) would, from the source's side.
proc power_down_cases::record {args} {
    set options [dict merge {off 0.25e-6 tail 0.0 tau 1e-6 edge 20e-6 end 52e-6 sign 1 falls 1} $args]
    dict with options {}
    set rows {}
    for {set i 0} {$i*20e-9 <= $end + 1e-12} {incr i} {
        set t [expr {$i*20e-9}]
        if {$t < $edge || !$falls} {
            set current 850e-6
            set v_en 1.8
        } else {
            set current [expr {$off + 300e-6*exp(-($t - $edge)/0.2e-6) + $tail*exp(-($t - $edge)/$tau)}]
            set v_en 0.0
        }
        lappend rows [list $t [expr {$sign*$current}] $t $v_en]
    }
    return $rows
}

proc power_down_cases::run {name args} {
    set folder [power_down_cases::folder $name]
    write_rows [file join $folder power_down.data] [power_down_cases::record {*}$args]
    figures power_down $folder SIGNOFF_VDD 1.8
}

# en's falling edge

set rows {{0 1.8} {1e-6 1.8} {1.01e-6 0.0} {2e-6 0.0} {2.01e-6 1.8} {3e-6 1.8} {3.01e-6 0.0}}
near power_down/fall_interpolated {measure::first_fall $rows 0.9} 1.005e-6 1e-12
near power_down/fall_quarter_level {measure::first_fall $rows 0.45} 1.0075e-6 1e-12
near power_down/first_of_two_falls {measure::first_fall [lrange $rows 2 end] 0.9} 3.005e-6 1e-12
fails power_down/never_falls {measure::first_fall {{0 0.0} {1e-6 1.8} {2e-6 1.8}} 0.9} "*never falls*"
fails power_down/fall_garbled_row {measure::first_fall {{0 1.8} {1e-6 x}} 0.9} "*not {t v}*"

# Steady mean: a 1 MHz ripple over whole periods averages out, a factor of 2 reads as one

proc power_down_cases::steady_rows {level ripple tail tau} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i*10e-9}]
        lappend rows [list $t [expr {$level + $ripple*sin(2*$::pi*1e6*$t) + $tail*exp(-$t/$tau)}]]
    }
    return $rows
}

near power_down/steady_known {measure::steady_mean [power_down_cases::steady_rows 3e-7 1e-7 0 1] 10e-6 30e-6 0.05 1e-9} 3e-7 1e-10
near power_down/steady_double {measure::steady_mean [power_down_cases::steady_rows 6e-7 1e-7 0 1] 10e-6 30e-6 0.05 1e-9} 6e-7 1e-10
fails power_down/steady_falling {measure::steady_mean [power_down_cases::steady_rows 3e-7 0 2e-6 10e-6] 10e-6 30e-6 0.05 1e-9} "*not steady"
fails power_down/steady_rising {measure::steady_mean [power_down_cases::steady_rows 3e-7 0 -2e-6 10e-6] 10e-6 30e-6 0.05 1e-9} "*not steady"
fails power_down/steady_past_record {measure::steady_mean [power_down_cases::steady_rows 3e-7 0 0 1] 30e-6 50e-6 0.05 1e-9} "*outside the record*"
fails power_down/steady_bad_drift {measure::steady_mean [power_down_cases::steady_rows 3e-7 0 0 1] 10e-6 30e-6 0 1e-9} "drift must be*"

# The figure end to end: the window starts 20 us after en crosses 0.9 V, 10 ns after edge

lassign [power_down_cases::run pd_good] code output
near figures/power_down_known {figure_value $output current_ua} 0.25 1e-4
lassign [power_down_cases::run pd_double off 0.5e-6] code output
near figures/power_down_double {figure_value $output current_ua} 0.5 1e-4
lassign [power_down_cases::run pd_source_sign sign -1] code output
equal figures/power_down_wrong_sign_fails {list $code [string match "*returns current*" $output]} {1 1}
lassign [power_down_cases::run pd_falling tail 2e-6 tau 15e-6] code output
equal figures/power_down_still_falling_fails {list $code [string match "*not steady*" $output]} {1 1}
lassign [power_down_cases::run pd_rising off 0.4e-6 tail -0.4e-6 tau 15e-6] code output
equal figures/power_down_still_rising_fails {list $code [string match "*not steady*" $output]} {1 1}
# 1 nA settled under a 4 nA tail of 8 us: the window moves by 15% but by 0.17 nA, under 1 nA
lassign [power_down_cases::run pd_small_drift off 1e-9 tail 4e-9 tau 8e-6] code output
near figures/power_down_drift_under_1na {figure_value $output current_ua} \
    [expr {1e-3 + 4e-3*8.0/10.0*(exp(-20.01/8.0) - exp(-30.01/8.0))}] 5e-6
lassign [power_down_cases::run pd_short end 45e-6] code output
equal figures/power_down_record_short_fails {list $code [string match "*outside the record*" $output]} {1 1}
lassign [power_down_cases::run pd_never_off falls 0] code output
equal figures/power_down_en_never_falls_fails {list $code [string match "*never falls*" $output]} {1 1}
lassign [power_down_cases::run pd_early edge 2e-6] code output
equal figures/power_down_en_falls_at_start_fails {list $code [string match "*before the IP has run*" $output]} {1 1}
set folder [power_down_cases::folder pd_garbled]
file copy [file join $cases power_down power_down_garbled.data] [file join $folder power_down.data]
lassign [figures power_down $folder SIGNOFF_VDD 1.8] code output
equal figures/power_down_garbled_fails {list $code [string match "*expected 4 numbers*" $output]} {1 1}
lassign [figures power_down [power_down_cases::folder pd_missing] SIGNOFF_VDD 1.8] code output
equal figures/power_down_missing_fails {list $code [string match "*missing data file*" $output]} {1 1}

# The fully differential bench reads the same record
set folder [power_down_cases::folder pd_fd]
write_rows [file join $folder power_down.data] [power_down_cases::record off 0.5e-6]
lassign [figures fd_power_down $folder SIGNOFF_VDD 1.8] code output
near figures/fd_power_down_known {figure_value $output current_ua} 0.5 1e-4
lassign [figures fd_power_down [power_down_cases::folder pd_fd_missing] SIGNOFF_VDD 1.8] code output
equal figures/fd_power_down_missing_fails {list $code [string match "*missing data file*" $output]} {1 1}

# Largest values by magnitude, in both orders

equal power_down/largest_two {measure::largest {a 1e-9 b 3e-6 c 2e-6} 2} {b 3e-6 c 2e-6}
equal power_down/largest_two_reversed {measure::largest {c 2e-6 b 3e-6 a 1e-9} 2} {b 3e-6 c 2e-6}
equal power_down/largest_negative {measure::largest {a 1e-9 b -5e-6 c 2e-6} 1} {b -5e-6}
equal power_down/largest_more_than_there_are {measure::largest {a 1e-9 b 3e-6} 10} {b 3e-6 a 1e-9}
fails power_down/largest_garbled {measure::largest {a 1e-9 b x} 2} "*not a number*"
fails power_down/largest_odd {measure::largest {a 1e-9 b} 2} "*pairs*"
fails power_down/largest_zero_count {measure::largest {a 1e-9} 0} "count must be*"

# Drain currents from print all: [id] lines only, past the empty and other vectors

set drain [file join $cases power_down currents.txt]
equal power_down/drain_currents {measure::drain_currents $drain} [list \
    xdut.xbias.xmsense 2.213657373e-10 xdut.xcore.xamp.xoutput.xnout 4.5e-8 \
    xdut.xcore.xamp.xoutput.xpf -7e-8 xdut.xcore.xamp.xoutput.xpout 1.2e-6]
fails power_down/drain_currents_garbled {measure::drain_currents [file join $cases power_down currents_garbled.txt]} "*not a number: nan"
fails power_down/drain_currents_none {measure::drain_currents [file join $cases power_down currents_none.txt]} "*holds no drain currents"
fails power_down/drain_currents_missing {measure::drain_currents [file join $cases power_down no_such.txt]} "missing data file*"

set folder [power_down_cases::folder pd_breakdown]
foreach name {currents.txt supply.txt} {
    file copy [file join $cases power_down $name] $folder
}
lassign [figures power_down_breakdown $folder] code output
near figures/power_down_breakdown_largest {figure_value $output largest_ua} 1.2 1e-9
near figures/power_down_breakdown_supply {figure_value $output supply_ua} 1.66926 1e-5
equal figures/power_down_breakdown_order {regexp -line {^ 2  xcore\.xamp\.xoutput\.xpf } $output} 1
file delete [file join $folder supply.txt]
lassign [figures power_down_breakdown $folder] code output
equal figures/power_down_breakdown_missing_supply_fails {set code} 1
