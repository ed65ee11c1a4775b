# Mirrored nets of the drawn pg_fd_core: the total wiring capacitance of each net, summed over
# the extracted netlist's Cw elements, must match its mirror image within 2% or 2 fF,
# whichever is larger. A capacitance-only extraction leaves the operating point as it was,
# so no row sees these differences.
# Run from the project's root: tclsh layout/symmetry.tcl [build/extracted/pg_fd_core.spice]

namespace eval symmetry {
    variable pairs {
        xp xn
        xamp_o1p xamp_o1n
        xamp_gnp xamp_gnn
        xamp_gpp xamp_gpn
        xamp_xoutputp_pb xamp_xoutputn_pb
        xamp_xoutputp_nb xamp_xoutputn_nb
        outp outn
        fbp fbn
    }
    variable relative 0.02
    variable absolute 2.0
}

# Value of a SPICE number with an optional scale suffix, in farads
proc symmetry::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text - number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales $suffix]}]
    }
    error "capacitance '$text' is not a number"
}

# Total wiring capacitance of every net in fF, from the Cw elements of a netlist
proc symmetry::totals {path} {
    if {![file exists $path]} {
        error "no $path: extract pg_fd_core first"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set totals [dict create]
    set count 0
    set subckt 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match -nocase .subckt* $line]} {
            set subckt 1
        }
        if {![string match -nocase cw* $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path:$number: a wiring capacitor needs two nets and a value: $line"
        }
        lassign $line name a b text
        set farads [value $text]
        if {$farads < 0} {
            error "$path:$number: negative capacitance $text"
        }
        set femtofarads [expr {$farads * 1e15}]
        foreach net [lsort -unique [list $a $b]] {
            set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$sum + $femtofarads}]
        }
        incr count
    }
    if {!$subckt} {
        error "$path holds no subcircuit"
    }
    if {$count == 0} {
        error "$path holds no wiring capacitance"
    }
    return $totals
}

# One line a pair: both totals, the difference and the allowance; a net that is missing
# fails its pair
proc symmetry::compare {totals} {
    variable pairs
    variable relative
    variable absolute
    set results {}
    foreach {a b} $pairs {
        foreach net [list $a $b] {
            if {![dict exists $totals $net]} {
                error "the netlist has no net $net"
            }
        }
        set ca [dict get $totals $a]
        set cb [dict get $totals $b]
        set difference [expr {abs($ca - $cb)}]
        set allowed [expr {max($absolute, $relative * max($ca, $cb))}]
        lappend results [list $a $b $ca $cb $difference $allowed [expr {$difference <= $allowed}]]
    }
    return $results
}

proc symmetry::main {path} {
    set failed 0
    foreach result [compare [totals $path]] {
        lassign $result a b ca cb difference allowed ok
        puts [format "symmetry: %-18s %9.2f fF  %-18s %9.2f fF  differ by %6.2f fF (allowed %.2f)%s" \
            $a $ca $b $cb $difference $allowed [expr {$ok ? "" : "  FAIL"}]]
        if {!$ok} {
            incr failed
        }
    }
    if {$failed} {
        puts "SYMMETRY FAIL: $failed pairs differ by more than allowed"
        return 1
    }
    puts "SYMMETRY PASS: [expr {[llength $symmetry::pairs] / 2}] pairs within 2% or 2 fF"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "symmetry.tcl"} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "build/extracted/pg_fd_core.spice"}]
    if {[catch {symmetry::main $path} status]} {
        puts "SYMMETRY FAIL: $status"
        exit 1
    }
    exit $status
}
