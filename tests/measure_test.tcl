# ----------------------------------------------------------------------------
# measure_test.tcl  known answers for the waveform measurements
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root tests runner.tcl]

set cases [file join $root tests cases]
proc table {name} {
    global cases
    return [measure::read_table [file join $cases $name]]
}

# ----------------------------------------------------------------------------
# Means
# ----------------------------------------------------------------------------
runner::case mean_uneven_steps {
    set record [table uneven_sine.txt]
    set mean [measure::window_mean [measure::column $record time] \
        [measure::column $record vdiff] 2e-6 18e-6]
    runner::near $mean 0.25 1e-4
}

runner::case mean_partial_window {
    runner::near [measure::window_mean {0 1 2 3 4} {0 1 2 3 4} 1 2.5] 1.75 1e-12
}

runner::case mean_outside_record_fails {
    runner::fails {measure::window_mean {0 1 2} {0 1 2} 1 3} "outside the record"
}

runner::case clock_means_known {
    set means [measure::clock_means {0 1 2 3 4} {0 2 4 6 8} 0 2 2]
    runner::near [lindex $means 0] 2.0 1e-12
    runner::near [lindex $means 1] 6.0 1e-12
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# 2 us time constant: 1% of the step is reached after 9.2 us, which the clock
# means place at the end of the clock that ends at 9.0 us.
runner::case settle_known_tau {
    set record [table step_tau2us.txt]
    set value [measure::settle_time [measure::column $record time] \
        [measure::column $record vdiff] 10e-6 -0.6 0.6 0.5e-6 80 0.01]
    runner::near $value 9.0e-6 1e-9
}

runner::case settle_falling_step {
    set record [table step_tau2us.txt]
    set inverted [lmap value [measure::column $record vdiff] {expr {-$value}}]
    set value [measure::settle_time [measure::column $record time] $inverted \
        10e-6 0.6 -0.6 0.5e-6 80 0.01]
    runner::near $value 9.0e-6 1e-9
}

runner::case settle_wrong_final_is_late {
    set record [table step_tau2us.txt]
    set value [measure::settle_time [measure::column $record time] \
        [measure::column $record vdiff] 10e-6 -0.6 0.63 0.5e-6 80 0.01]
    runner::true [expr {$value > 39e-6}] "settling against a wrong final level reads $value"
}

# 1% band around 0.6 V is entered when 1.2 exp(-t / 2 us) = 6 mV, 10.6 us
# after the step, and kept from then on.
runner::case last_outside_known_tau {
    set record [table step_tau2us.txt]
    set value [measure::last_outside [measure::column $record time] \
        [measure::column $record vdiff] 0.6 0.006]
    runner::near $value [expr {10e-6 + 2e-6 * log(200.0)}] 0.05e-6
}

runner::case last_outside_never_left {
    runner::near [measure::last_outside {0 1 2} {1.0 1.001 0.999} 1.0 0.01] 0 0
}

runner::case settle_no_step_fails {
    runner::fails {measure::settle_time {0 1 2} {0 0 0} 0 0.5 0.5 1 2 0.01} "no size"
}

# ----------------------------------------------------------------------------
# Final levels
# ----------------------------------------------------------------------------
runner::case startup_levels_at_the_operating_point_pass {
    measure::startup_levels 1.8 0.905 -0.003 0.4985 0.5
    measure::startup_levels 1.71 0.84 0.0155 0.5045 0.5
}

runner::case startup_outputs_at_vss_fail {
    runner::fails {measure::startup_levels 1.8 0.0 0.0 0.4985 0.5} "output common mode is 0,"
}

runner::case startup_bad_level_first_or_last_fails {
    runner::fails {measure::startup_levels 1.8 0.88 0.0 0.5 0.5} "output common mode is 0.88,"
    runner::fails {measure::startup_levels 1.8 0.9 0.0 0.494 0.5} "V(RREF) is 0.494,"
    runner::fails {measure::startup_levels 1.8 0.9 -0.017 0.5 0.5} "output difference is -0.017,"
    runner::fails {measure::startup_levels 1.8 0.9 0.017 0.5 0.5} "output difference is 0.017,"
}

runner::case startup_missing_level_fails {
    runner::fails {measure::startup_levels 1.8 {} 0.0 0.5 0.5} "output common mode is '', not a number"
    runner::fails {measure::startup_levels 1.8 0.9 0.0 {} 0.5} "V(RREF) is '', not a number"
    runner::fails {measure::startup_levels {} 0.9 0.0 0.5 0.5} "need the supply"
}

runner::case levels_good_and_bad_in_both_orders {
    set good {good 1.0 1.0 0.01}
    set bad {bad 1.1 1.0 0.01}
    measure::check_levels [list $good $good]
    runner::fails {measure::check_levels [list $good $bad]} "bad is 1.1,"
    runner::fails {measure::check_levels [list $bad $good]} "bad is 1.1,"
}

runner::case levels_missing_value_fails {
    runner::fails {measure::check_levels {{level 1.0 0.01}}} "not a name, value, target and band"
    runner::fails {measure::check_levels {{level {} 1.0 0.01}}} "not a number"
    runner::fails {measure::check_levels {{level NaN 1.0 0.01}}} "not a number"
    runner::fails {measure::check_levels {{level 1.0 1.0 0}}} "band"
}

# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------
runner::case window_min_both_orders {
    set times {0 1 2 3}
    runner::near [measure::window_min $times {{5 4 3 9} {6 1 7 8}} 0 3] 1 0
    runner::near [measure::window_min $times {{6 1 7 8} {5 4 3 9}} 0 3] 1 0
    runner::near [measure::window_min $times {{5 4 3 9} {6 1 7 8}} 2 3] 3 0
}

runner::case gaps_known {
    set record [table gates_known.txt]
    set times [measure::column $record time]
    set data [list [list $times [measure::column $record data] 0.9 rise]]
    set idle [list [list $times [measure::column $record vcm] 0.9 rise]]
    set forward [measure::gaps $data $idle 0 50e-9]
    set backward [measure::gaps $idle $data 0 50e-9]
    runner::near [lindex $forward 0] 2.0e-9 1e-12
    runner::near [lindex $backward 0] 1.5e-9 1e-12
}

runner::case gaps_overlap_is_negative {
    set times {0 1 2 3 4}
    set data [list [list $times {1 1 1 0 0} 0.5 rise]]
    set idle [list [list $times {0 0 1 1 1} 0.5 rise]]
    runner::near [lindex [measure::gaps $data $idle 0 2] 0] -1.0 1e-12
}

runner::case gaps_none_fails {
    set times {0 1 2}
    runner::fails {measure::gaps [list [list $times {0 0 0} 0.5 rise]] \
        [list [list $times {0 0 0} 0.5 rise]] 0 1} "no switch transition"
}

runner::case gap_pairs_give_times {
    set times {0 1 2 3 4 5}
    set data [list [list $times {0 0 1 1 0 0} 0.5 rise]]
    set idle [list [list $times {1 0 0 0 0 1} 0.5 rise]]
    set pairs [measure::gap_pairs $data $idle 0 2]
    runner::true [expr {[llength $pairs] == 1}] "pairs $pairs, expected one"
    lassign [lindex $pairs 0] off on
    runner::near $off 3.5 1e-12
    runner::near $on 4.5 1e-12
}

runner::case step_at_finds_the_step_holding_a_time {
    set times {0 1 1.5 4 4.1 6}
    runner::near [measure::step_at $times 1.2] 0.5 1e-12
    runner::near [measure::step_at $times 4] 2.5 1e-12
    runner::near [measure::step_at $times 4.05] 0.1 1e-12
    runner::near [measure::step_at $times 6] 1.9 1e-12
    runner::true [catch {measure::step_at $times 0}] "a time at the record's start has no step"
}

runner::case gaps_out_of_reach_skipped {
    set times {0 1 2 3 4 5 6}
    set data [list [list $times {1 1 0 0 0 0 0} 0.5 rise]]
    set idle [list [list $times {0 0 0 1 0 0 1} 0.5 rise]]
    set found [measure::gaps $data $idle 0 1.5]
    runner::true [expr {[llength $found] == 1}] "gaps $found, expected only the first turn-on"
    runner::near [lindex $found 0] 1.0 1e-12
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
runner::case noise_flat_density {
    set record [table flat_noise.txt]
    set value [measure::integrate_noise [measure::column $record frequency] \
        [measure::column $record onoise_spectrum] 10 50e3]
    runner::near $value [expr {1e-6 * sqrt(50e3 - 10)}] 1e-9
}

runner::case noise_flicker_density {
    set record [table flicker_noise.txt]
    set value [measure::integrate_noise [measure::column $record frequency] \
        [measure::column $record onoise_spectrum] 10 50e3]
    runner::near $value [expr {sqrt(1e-12 * log(50e3 / 10.0))}] 0.02e-6
}

runner::case noise_band_outside_fails {
    set record [table flat_noise.txt]
    runner::fails {measure::integrate_noise [measure::column $record frequency] \
        [measure::column $record onoise_spectrum] 10 200e3} "outside the record"
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
runner::case missing_file_fails {
    runner::fails {table no_such_record.txt} "no table"
}

runner::case garbled_value_fails {
    runner::fails {table garbled.txt} "not a number"
}

runner::case short_row_fails {
    runner::fails {table short_row.txt} "expected 2"
}

runner::case header_only_fails {
    runner::fails {table header_only.txt} "fewer than two rows"
}

runner::case missing_column_fails {
    runner::fails {measure::column [table flat_noise.txt] vdiff} "no column"
}

# ----------------------------------------------------------------------------
# Plain tables
# ----------------------------------------------------------------------------
runner::case plain_columns_known {
    set path [file join $cases plain_columns.txt]
    lassign [measure::read_columns $path 2] first second
    runner::near [lindex $first 1] 100.0 1e-12
    runner::near [lindex $second 2] 2.5e-14 1e-20
}

runner::case plain_columns_short_row_fails {
    runner::fails {measure::read_columns [file join $cases plain_columns.txt] 3} "expected 3"
}

runner::case plain_columns_garbled_fails {
    runner::fails {measure::read_columns [file join $cases garbled.txt] 2} "not a number"
}

runner::case named_values_known {
    set values [measure::named_values [file join $cases named_values.log] {gain offset}]
    runner::near [dict get $values gain] 12.5 1e-12
    runner::near [dict get $values offset] -1.5e-3 1e-15
}

runner::case named_values_missing_name_fails {
    runner::fails {measure::named_values [file join $cases named_values.log] {gain phase}} "no number for phase"
}

runner::case named_values_garbled_fails {
    runner::fails {measure::named_values [file join $cases named_values.log] ratio} "no number for ratio"
}

runner::case named_values_missing_file_fails {
    runner::fails {measure::named_values [file join $cases no_such_file.log] gain} "no table"
}

runner::finish
