# ----------------------------------------------------------------------------
# flow_test.tcl  known answers of the flow report reader
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]
source [file join $root tests runner.tcl]

set cases [file join $root tests cases]

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    return [flow_report::read_text [case_file $name]]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
runner::case route_final_count {
    runner::true [expr {[flow_report::route_violations [case_text flow_route.json]] == 3}] \
        "the final count is not 3"
}

runner::case route_without_final_count_fails {
    runner::fails {flow_report::route_violations [case_text flow_route_unfinished.json]} "appears 0 times"
}

runner::case route_garbled_count_fails {
    set text [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 3x}} \
        [case_text flow_route.json]]
    runner::fails {flow_report::route_violations $text} "not a number"
}

runner::case route_not_finite_fails {
    set text [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": NaN}} \
        [case_text flow_route.json]]
    runner::fails {flow_report::route_violations $text} "not a number"
}

runner::case route_fractional_count_fails {
    set text [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 2.5}} \
        [case_text flow_route.json]]
    runner::fails {flow_report::route_violations $text} "not a count"
}

# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------
# At slow the first setup group and setup itself are the worst, at fast the
# second hold group and hold itself.
runner::case corners_known {
    set slacks [flow_report::corner_slacks [case_text flow_corners.rpt]]
    runner::near [dict get $slacks slow setup] 0.4125 1e-9
    runner::near [dict get $slacks slow hold] 1.1050 1e-9
    runner::near [dict get $slacks fast setup] 9.0991 1e-9
    runner::near [dict get $slacks fast hold] 0.1830 1e-9
}

runner::case figures_known {
    set figures [flow_report::figures [case_file flow_route.json] [case_file flow_finish.json] \
        [case_file flow_corners.rpt]]
    runner::true [expr {[dict get $figures route_violations] == 3}] "route_violations is not 3"
    runner::near [dict get $figures slack_slow_ns] 0.4125 1e-9
    runner::near [dict get $figures slack_fast_ns] 0.1830 1e-9
}

runner::case corners_violated_negative {
    set slacks [flow_report::corner_slacks [case_text flow_corners_violated.rpt]]
    runner::near [dict get $slacks slow setup] -1.25 1e-9
    runner::near [dict get $slacks fast hold] -0.0425 1e-9
}

runner::case corners_garbled_slack_fails {
    runner::fails {flow_report::corner_slacks [case_text flow_corners_garbled.rpt]} "cannot read"
}

runner::case corners_one_missing_fails {
    set text [case_text flow_corners.rpt]
    set text [string range $text 0 [expr {[string first "Corner: fast" $text] - 1}]]
    runner::fails {flow_report::corner_slacks $text} "no setup slack at corner fast"
}

runner::case corners_hold_missing_fails {
    set text [case_text flow_corners_violated.rpt]
    set text [string range $text 0 [expr {[string last "min_delay/hold" $text] - 1}]]
    runner::fails {flow_report::corner_slacks $text} "no hold slack at corner fast"
}

runner::case corners_empty_group_fails {
    set text [string map {{trim[1] (output)                       0.1000    0.2830    0.1830 (MET)} {}} \
        [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "has no endpoint"
}

runner::case corners_met_negative_fails {
    set text [string map {{0.1830 (MET)} {-0.1830 (MET)}} [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "is marked MET"
}

runner::case corners_repeated_fails {
    set text [string map {{Corner: fast} {Corner: slow}} [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "reported twice"
}

runner::case corners_stale_against_stock_fails {
    set finish [string map {0.183 0.2046} [case_text flow_finish.json]]
    set slacks [flow_report::corner_slacks [case_text flow_corners.rpt]]
    runner::fails {flow_report::check_worst $slacks $finish} "differs from the flow's"
}

runner::case corners_setup_warning_fails {
    set text "Warning: There is 1 input port missing set_input_delay.\n  bs\n[case_text flow_corners.rpt]"
    runner::fails {flow_report::corner_slacks $text} "timing setup warns"
}

# ----------------------------------------------------------------------------
# Step logs
# ----------------------------------------------------------------------------
runner::case logs_clean_pass {
    flow_report::check_logs [list [case_file flow_synth_clean.log]]
}

runner::case logs_timer_warning_fails {
    runner::fails {flow_report::check_logs [list [case_file flow_synth_clean.log] \
        [case_file flow_synth_warned.log]]} "port 'cmp_in' not found"
}

runner::case logs_none_fails {
    runner::fails {flow_report::check_logs {}} "no step logs"
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
runner::case missing_report_fails {
    runner::fails {flow_report::figures [case_file flow_route.json] [case_file flow_finish.json] \
        [case_file flow_corners_absent.rpt]} "is missing"
}

runner::finish
