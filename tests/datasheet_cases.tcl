# Datasheet: the figures of its benches, the curves and the tables

source [file join $root doc plots curves.tcl]
set datasheet_cases [file join $cases datasheet]

# values.csv of a run: min, typ and max over the corners, the extremes in either order
set records [tables::read_values [file join $datasheet_cases values.csv]]
equal tables/spread_min_first_max_last {tables::spread [tables::by_corner $records bandwidth]} {7.25 10.5 16.75}
equal tables/spread_max_first_min_last {tables::spread [tables::by_corner $records thd]} {-95.25 -85.0 -70.5}
equal tables/spread_corners_reordered {tables::spread {ff_cold 3 ss_hot 5 tt 4 ff_hot 1 ss_cold 2}} {1 4 5}
equal tables/code_picked {tables::value_of $records gain tt {code 2}} 0.04
equal tables/temperature_picked {tables::value_of $records noise tt {temp 85}} 7.25
equal tables/startup_in_file_order {tables::values_of $records startup tt} {0.0 0.125}
fails tables/parameters_must_match {tables::value_of $records noise tt} "no value of noise at tt*"
near tables/sample_mean {lindex [tables::statistics [tables::values_of $records gain_mismatch tt {code 3} 1]] 0} 0.025 1e-12
near tables/sample_sigma {lindex [tables::statistics [tables::values_of $records gain_mismatch tt {code 3} 1]] 1} [expr {sqrt(0.0005/3)}] 1e-12
fails tables/samples_apart_from_corners {tables::value_of $records gain_mismatch tt {code 3}} "no value of gain_mismatch*"

# missing or garbled inputs
fails tables/missing_row {tables::by_corner $records power} "no value of power at tt*"
fails tables/missing_corner {tables::spread {tt 1 ss_cold 2 ff_hot 3 ss_hot 4}} "no value at ff_cold"
fails tables/missing_file {tables::read_values [file join $datasheet_cases no_such.csv]} "missing data file*"
fails tables/garbled_value {tables::read_values [file join $datasheet_cases values_garbled.csv]} "*line 3: not a number: fast"
fails tables/nan_value {tables::read_values [file join $datasheet_cases values_nan.csv]} "*not a number: nan"
fails tables/short_line {tables::read_values [file join $datasheet_cases values_short.csv]} "*expected 5 fields*"

# printed figures among other log lines
equal tables/figures_read {tables::read_figures [file join $datasheet_cases figures.log] {rin_kohm gain_pin_db}} {rin_kohm 0.70034 gain_pin_db 18.057}
fails tables/figure_missing {tables::read_figures [file join $datasheet_cases figures.log] {f3db_mhz}} "*has no f3db_mhz"
fails tables/figure_garbled {tables::read_figures [file join $datasheet_cases figures_garbled.log] {gain_pin_db}} "*line 3: not a 'name = number' line*"
fails tables/figures_log_missing {tables::read_figures [file join $datasheet_cases no_such.log] {gain_pin_db}} "missing data file*"

# signoff's own table.md and report.json: limits, places and statuses by row name
set table [file join $datasheet_cases table.md]
set report [file join $datasheet_cases report.json]
equal tables/table_columns {dict get [lindex [tables::read_table $table] 2] where} ss_cold
equal tables/table_escaped_bar {dict get [lindex [tables::read_table $table] 3] about} "Gain error of each code | 100 kHz"
equal tables/table_stretch {lmap row [tables::read_table $table] {dict get $row stretch}} {0 1 0 0 0}
equal tables/report_verdict {dict get [tables::read_report $report] verdict} FAIL
equal tables/report_rows {lmap entry [dict get [tables::read_report $report] binding] {dict get $entry name}} {bandwidth thd gain power}
set run [dict get [tables::read_run $table $report] rows]
set data [dict create pinion_gain [dict create rows $run records $records] pg_margins [dict create rows {}]]
equal tables/rows_by_name {dict keys $run} {bandwidth bandwidth_8mhz thd gain power}
equal tables/row_met {dict get $run bandwidth missed} 0
equal tables/row_failed {dict get $run thd missed} 1
equal tables/stretch_row_missed {dict get $run bandwidth_8mhz missed} 1
equal tables/row_not_measured {list [dict get $run power missed] [tables::measured $data pinion_gain power]} {1 0}
fails tables/row_not_reported {tables::rows_of $data pinion_gain noise} "signoff reports no row noise*"

# a miss is marked only where signoff names it: ss_hot (7.5 MHz) is not
equal tables/marked_where_named {tables::readme_cells [tables::by_corner $records bandwidth_8mhz] s3 \
    [tables::marked [tables::rows_of $data pinion_gain bandwidth_8mhz]]} {10.5 **7.25** 13.0 7.50 16.8}
equal tables/met_not_marked {tables::marked [tables::rows_of $data pinion_gain bandwidth gain]} {}
equal tables/status_met {tables::readme_status [tables::rows_of $data pinion_gain gain] "test remark"} \
    "met on the schematic (test remark)"
equal tables/status_missed {tables::readme_status [tables::rows_of $data pinion_gain thd]} \
    "missed on the schematic at ss_cold"
equal tables/status_stretch_after_met {tables::readme_status [tables::rows_of $data pinion_gain bandwidth bandwidth_8mhz]} \
    "met on the schematic; missed on the schematic at ss_cold (stretch)"
equal tables/misses_listed {tables::all_misses $data} \
    {{pinion_gain:bandwidth_8mhz ss_cold 7.25 {at least 8} 1 MHz} {pinion_gain:thd ss_cold -70.5 {at most -75} 0 dBc}}

# signoff's limit text in the datasheet's words
equal tables/limit_within {tables::limit_of $data pinion_gain gain} "within 0.3"
equal tables/limit_at_least {tables::limit_of $data pinion_gain bandwidth} "at least 5"
equal tables/limit_at_most {tables::limit_of $data pinion_gain thd} "at most -75"
equal tables/limit_range {tables::limit_text "at least 17.7, at most 18.3"} "17.7 to 18.3"
fails tables/limit_unread {tables::limit_text "at most fast"} "unread limit*"

# missing, garbled and cut-short runs
fails tables/table_missing {tables::read_run [file join $datasheet_cases no_such.md] $report} "missing data file*"
fails tables/report_missing {tables::read_run $table [file join $datasheet_cases no_such.json]} "missing data file*"
fails tables/table_garbled {tables::read_table [file join $datasheet_cases table_garbled.md]} "*line 4: expected 8 columns*"
fails tables/table_cut_short {tables::read_table [file join $datasheet_cases table_cut.md]} "*cut short*"
fails tables/table_row_lost {tables::read_run [file join $datasheet_cases table_short.md] $report} "*binding rows that*lacks: power"
fails tables/report_cut_short {tables::read_report [file join $datasheet_cases report_cut.json]} "*not a report.json of signoff"
fails tables/report_without_spec {tables::read_report [file join $datasheet_cases report_no_spec.json]} "*has no spec check"
fails tables/table_not_signoffs {tables::read_table [file join $datasheet_cases values.csv]} "*not a table.md of signoff"

# number styles
equal tables/three_digits_keep_zero {tables::styled 7.80334 s3} 7.80
equal tables/three_digits_small {tables::styled 0.70034 s3} 0.700
equal tables/three_digits_large {tables::styled 123.656 s3} 124
equal tables/three_digits_negative {tables::styled -85.0587 s3} -85.1
equal tables/decimals {tables::styled -0.0077532 f3} -0.008
equal tables/exact_zero {tables::styled 0.0 f3} 0

# README block: only the text between the markers changes
set readme "intro\n$tables::start_marker\nold table\n$tables::end_marker\nafter\n"
equal tables/readme_block_replaced {tables::replace_block $readme "$tables::start_marker\nnew\n$tables::end_marker"} \
    "intro\n$tables::start_marker\nnew\n$tables::end_marker\nafter\n"
fails tables/readme_without_markers {tables::replace_block "intro\nold table\n" x} "*lacks the results markers"

# PSRR: a signal gain of 8 over a supply gain rising from 0.001 at 10 kHz, 20 dB a decade
proc psrr_folder {name swap} {
    set folder [file join $::work $name]
    file mkdir $folder
    write_rows [file join $folder op.data] {{0 0.81}}
    set supply {}
    set signal {}
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {1e3*pow(10.0, $i/20.0)}]
        set ripple [expr {1e-3*$f/1e4}]
        lappend supply [list $f [expr {-$ripple}] 0.0 $f 1.0 0.0]
        lappend signal [list $f -6.4 0.0 $f 0.8 0.0]
    }
    if {$swap} {
        lassign [list $supply $signal] signal supply
    }
    write_rows [file join $folder psrr_supply.data] $supply
    write_rows [file join $folder psrr_signal.data] $signal
    return $folder
}
lassign [figures psrr [psrr_folder psrr_rising 0]] code output
near datasheet/psrr_10khz {figure_value $output psrr_10khz_db} [expr {20*log10(8.0/1e-3)}] 1e-4
near datasheet/psrr_1mhz {figure_value $output psrr_1mhz_db} [expr {20*log10(8.0/1e-1)}] 1e-4
lassign [figures psrr [psrr_folder psrr_swapped 1]] code output
near datasheet/psrr_swapped_runs_negative {figure_value $output psrr_10khz_db} [expr {-20*log10(8.0/1e-3)}] 1e-4

# Response: 1 V behind 200 ohm into 700 ohm, gain -8 from the pin, one pole at 7 MHz
set folder [file join $work response_known]
file mkdir $folder
write_rows [file join $folder op.data] {{0 0.81}}
set pin [expr {700.0/900.0}]
write_rows [file join $folder point.data] [list [list 1e5 [expr {-8*$pin}] 0 1e5 $pin 0 1e5 1.0 0 1e5 [expr {-(1.0 - $pin)/200.0}] 0]]
write_rows [file join $folder response.data] [pole_rows 7e6]
lassign [figures response $folder] code output
near datasheet/response_gain_pin {figure_value $output gain_pin_db} [expr {20*log10(8.0)}] 1e-6
near datasheet/response_gain_source {figure_value $output gain_source_db} [expr {20*log10(8.0*700/900)}] 1e-4
near datasheet/response_rin {figure_value $output rin_kohm} 0.7 1e-6
near datasheet/response_f3db {figure_value $output f3db_mhz} 7.0 0.02
write_rows [file join $folder point.data] [list [list 1e5 [expr {-8*$pin}] 0 1e5 $pin 0 1e5 1.0 0 1e5 [expr {(1.0 - $pin)/200.0}] 0]]
lassign [figures response $folder] code output
equal datasheet/response_current_sign_fails {set code} 1
file delete [file join $folder point.data]
lassign [figures response $folder] code output
equal datasheet/response_missing_point_fails {set code} 1

# Noise curve: 5 nV/rtHz flat, and a sweep without 1 MHz
set folder [file join $work noise_curve_known]
file mkdir $folder
write_rows [file join $folder op.data] {{0 0.81}}
write_rows [file join $folder noise_curve.data] [lmap i {0 20 40 60 80 100} {list [expr {1e3*pow(10.0, $i/20.0)}] 5e-9}]
lassign [figures noise_curve $folder] code output
near datasheet/noise_curve_1mhz {figure_value $output en_1mhz_nv} 5.0 1e-9
write_rows [file join $folder noise_curve.data] [lmap i {0 20 40 70 80 100} {list [expr {1e3*pow(10.0, $i/20.0)}] 5e-9}]
lassign [figures noise_curve $folder] code output
equal datasheet/noise_curve_no_1mhz_fails {set code} 1

# THD sweep: 1% second harmonic of a 200 kHz tone at 0.8 Vpp
set folder [file join $work thd_sweep_known]
file mkdir $folder
write_rows [file join $folder op.data] {{0 0.81}}
write_rows [file join $folder thd.data] [lmap row [tone_rows 2e5 0.4 {2 0.01} 0.9 8] {list [lindex $row 0] [lindex $row 1]}]
set channel [open [file join $folder tone.txt] w]
puts $channel "tone_hz = 2.0000000000e+05\nlevel_vpp = 8.0000000000e-01"
close $channel
lassign [figures thd_sweep $folder] code output
near datasheet/thd_sweep_thd {figure_value $output thd_dbc} -40.0 0.1
near datasheet/thd_sweep_level {figure_value $output out_vpp} 0.8 0.002
near datasheet/thd_sweep_frequency {figure_value $output frequency_mhz} 0.2 1e-9
file delete [file join $folder tone.txt]
lassign [figures thd_sweep $folder] code output
equal datasheet/thd_sweep_missing_tone_fails {set code} 1

# Sweep points: every expected tone exactly once
set parent [file join $work thd_points]
foreach {name tone} {a 1e5 b 3e5} {
    file mkdir [file join $parent $name]
    set channel [open [file join $parent $name tone.txt] w]
    puts $channel "tone_hz = $tone\nlevel_vpp = 0.8"
    close $channel
    set channel [open [file join $parent $name post.log] w]
    puts $channel "frequency_mhz = [expr {$tone/1e6}]\nout_vpp = 0.8\nhd2_dbc = -90\nhd3_dbc = -95\nthd_dbc = -89"
    close $channel
}
equal curves/points_in_expected_order {lmap {tone figures} [curves::thd_points $parent tone_hz {3e5 1e5}] {set tone}} {3e5 1e5}
fails curves/point_missing {curves::thd_points $parent tone_hz {1e5 2e5 3e5}} "*0 runs with tone_hz 2e5*"
fails curves/point_not_expected {curves::thd_points $parent tone_hz {1e5}} "*holds 2 runs, expected 1"

# Phase unwrapping and the PNG comment
equal curves/unwrap_through_180 {measure::unwrap {-170.0 175.0 160.0 -10.0}} {-170.0 -185.0 -200.0 -370.0}
equal curves/unwrap_forward {measure::unwrap {170.0 -175.0}} {170.0 185.0}

proc png_chunk {type data} {
    binary format Ia4a*Iu [string length $data] $type $data [zlib crc32 $type$data]
}
set png [file join $work tiny.png]
set channel [open $png wb]
puts -nonewline $channel "\x89PNG\r\n\x1a\n[png_chunk IHDR [binary format IIccccc 1 1 8 0 0 0 0]][png_chunk IDAT [zlib compress \x00\x80]][png_chunk IEND {}]"
close $channel
curves::tag_png $png "Generated by make datasheet with doc/plots/test.gp"
set channel [open $png rb]
set chunks [curves::png_chunks [read $channel]]
close $channel
equal curves/png_comment_after_header {lrange [dict keys $chunks] 0 1} {IHDR tEXt}
equal curves/png_comment_text {lindex $chunks 3} "Comment\x00Generated by make datasheet with doc/plots/test.gp"
fails curves/png_bad_crc {curves::png_chunks "\x89PNG\r\n\x1a\n[string range [png_chunk IHDR abcdefghijklm] 0 end-1]x"} "*wrong CRC"


# The fully differential results (doc/fd_tables.tcl): ranges and worst values by corner
source [file join $root doc fd_tables.tcl]
equal fd_tables/range_low_first {fd_tables::range_text {-0.25 0.5 0.125} f3} "-0.250 to 0.500"
equal fd_tables/range_high_first {fd_tables::range_text {0.5 0.125 -0.25} f3} "-0.250 to 0.500"
equal fd_tables/range_alike {fd_tables::range_text {18.057 18.061} f2} 18.06
equal fd_tables/worst_least {dict get [fd_tables::worst $records bandwidth {{}} min] ss_cold} 7.25
set fd_records [tables::read_values [file join $datasheet_cases fd_values.csv]]
equal fd_tables/worst_greatest_either_order {fd_tables::worst $fd_records startup {{}} max} \
    {tt 4.25 ss_cold 7.5 ff_hot 2.0 ss_hot 6.25 ff_cold 2.5}
equal fd_tables/worst_least_either_order {fd_tables::worst $fd_records startup {{}} min} \
    {tt 0.0 ss_cold 1.75 ff_hot 0.0 ss_hot 1.5 ff_cold 0.0}
equal fd_tables/sampled_all {fd_tables::sampled $records gain_mismatch {{code 3}}} {0.01 0.02 0.03 0.04}
fails fd_tables/corner_missing {fd_tables::ranges $records gain {{code 0} {code 3}} f3} "no value of gain at ss_cold*"
fails fd_tables/code_missing {fd_tables::sampled $records gain_mismatch {{code 3} {code 1}}} "no value of gain_mismatch at tt*"
set readme "intro\n$fd_tables::start_marker\nold\n$fd_tables::end_marker\nafter\n"
equal fd_tables/block_replaced {fd_tables::replace_block $readme "$fd_tables::start_marker\nnew\n$fd_tables::end_marker"} \
    "intro\n$fd_tables::start_marker\nnew\n$fd_tables::end_marker\nafter\n"
fails fd_tables/markers_missing {fd_tables::replace_block "intro\n" x} "*lacks the fd results markers"
fails fd_tables/no_netlist {fd_tables::gather $datasheet_cases} "missing data file*pg_fd_core.spice"
fails fd_tables/schematic_run {fd_tables::gather [file join $datasheet_cases fd_schematic_run]} \
    "*not on the extracted pg_fd_core"
fails fd_tables/unlabelled_netlist {fd_tables::gather [file join $datasheet_cases fd_unlabelled_run]} \
    "*does not say it is extracted"
