# The integration script (layout/integrate.tcl) on small abstracts with known verdicts

set integrate_cases [file join $root tests cases integrate]

# The script's last line, from a run on one abstract in a folder of its own
proc integrate_verdict {name {macro pinion_gain}} {
    set folder [file join $::work integrate $name]
    set command [list env MACRO=$macro MACRO_LEF=[file join $::integrate_cases $name.lef] \
        INTEGRATE_DIR=$folder openroad -exit -no_init -threads 2 [file join $::root layout integrate.tcl]]
    catch {exec {*}$command 2>@1} output
    set verdict ""
    foreach line [split $output \n] {
        if {[string match "INTEGRATE *" $line]} {
            set verdict $line
        }
    }
    return $verdict
}

if {[auto_execok openroad] eq ""} {
    record integrate/openroad_found 0 "openroad is not on PATH"
} elseif {![info exists ::env(FLOW_HOME)]} {
    record integrate/flow_home_set 0 "FLOW_HOME is not set"
} else {
    fails integrate/good_passes {
        set verdict [integrate_verdict good]
        if {![string match "INTEGRATE PASS: 8 of 8 pins*detailed routing with no violation; 6 signal pins routed*" $verdict]} {
            error $verdict
        }
        error "passed"
    } "passed"
    foreach {name pattern} {
        no_direction "INTEGRATE FAIL: vdd reads INPUT SIGNAL, not INOUT POWER*"
        met5_over_rails "INTEGRATE FAIL: *"
        shifted_origin "INTEGRATE FAIL: the abstract's ORIGIN is 11.000 66.500, not 0 0*"
        no_en "INTEGRATE FAIL: en is not a pin of pinion_gain*"
    } {
        fails integrate/${name}_fails "error \[integrate_verdict $name\]" $pattern
    }
    fails integrate/fd_good_passes {
        set verdict [integrate_verdict fd_good pinion_gain_fd]
        if {![string match "INTEGRATE PASS: 10 of 10 pins*detailed routing with no violation; 8 signal pins routed*" $verdict]} {
            error $verdict
        }
        error "passed"
    } "passed"
    fails integrate/fd_no_inn_fails "error \[integrate_verdict fd_no_inn pinion_gain_fd\]" \
        "INTEGRATE FAIL: inn is not a pin of pinion_gain_fd*"
    fails integrate/single_ended_abstract_as_fd_fails "error \[integrate_verdict good pinion_gain_fd\]" \
        "INTEGRATE FAIL: *no macro pinion_gain_fd*"
    fails integrate/unknown_macro_fails "error \[integrate_verdict good no_such_macro\]" \
        "INTEGRATE FAIL: no pin table for a macro no_such_macro*"
    fails integrate/missing_abstract "error \[integrate_verdict no_such_file\]" "INTEGRATE FAIL: no */no_such_file.lef*"
}
