# The mirrored-net check of the drawn pg_fd_core (layout/symmetry.tcl)

source [file join $root layout symmetry.tcl]
set symmetry_cases [file join $root tests cases symmetry]

proc symmetry_case {name} {
    symmetry::compare [symmetry::totals [file join $::symmetry_cases $name.spice]]
}

# Names of the pairs that fail
proc symmetry_failing {name} {
    set failing {}
    foreach result [symmetry_case $name] {
        if {![lindex $result end]} {
            lappend failing [lindex $result 0]/[lindex $result 1]
        }
    }
    return $failing
}

# Known answers: two capacitors a net, one in fF with a suffix and one in farads
near symmetry/total_of_a_net {dict get [symmetry::totals [file join $symmetry_cases matched.spice]] xp} 40.0 1e-9
near symmetry/total_of_output {dict get [symmetry::totals [file join $symmetry_cases matched.spice]] outn} 300.0 1e-9
near symmetry/scale_meg {symmetry::value 2meg} 2e6 1e-3
near symmetry/scale_femto {symmetry::value 3.5f} 3.5e-15 1e-24

equal symmetry/matched_passes {symmetry_failing matched} {}

# 10% heavier on either side of a pair fails that pair alone
equal symmetry/xp_heavy_fails {symmetry_failing xp_heavy} {xp/xn}
equal symmetry/xn_heavy_fails {symmetry_failing xn_heavy} {xp/xn}
near symmetry/xn_heavy_difference {lindex [lindex [symmetry_case xn_heavy] 0] 4} 4.0 1e-9

# Within 2 fF on a small net, and within 2% on a large one; 2.7% on a large one fails
equal symmetry/small_absolute_passes {symmetry_failing small_absolute} {}
equal symmetry/small_relative_passes {symmetry_failing small_relative} {}
equal symmetry/outp_heavy_fails {symmetry_failing outp_heavy} {outp/outn}

# Inputs that can't be judged
fails symmetry/missing_net_fails {symmetry_case missing_net} "*no net fbn"
fails symmetry/garbled_value_fails {symmetry_case garbled_value} "*'twelve' is not a number"
fails symmetry/no_wiring_fails {symmetry_case no_wiring} "*holds no wiring capacitance"
fails symmetry/missing_file_fails {symmetry_case no_such_netlist} "no *no_such_netlist.spice*"
