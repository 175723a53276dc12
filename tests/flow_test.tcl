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
# Routing counts of 3, 1, 2, 4 and 8 show which of them enter the sum
proc counted_texts {} {
    set route [string map {
        {"detailedroute__antenna__violating__nets": 0} {"detailedroute__antenna__violating__nets": 1}
    } [case_text flow_route.json]]
    set finish [string map {
        {"finish__timing__drv__max_slew": 0}   {"finish__timing__drv__max_slew": 2}
        {"finish__timing__drv__max_cap": 0}    {"finish__timing__drv__max_cap": 4}
        {"finish__timing__drv__max_fanout": 0} {"finish__timing__drv__max_fanout": 8}
    } [case_text flow_finish.json]]
    return [list $route $finish]
}

runner::case route_final_count {
    set total [flow_report::route_violations [case_text flow_route.json] [case_text flow_finish.json]]
    runner::true [expr {$total == 3}] "the total is $total, not 3"
}

# The route case repairs antennas and routes again, so the router's count
# and the antenna check's count each stand twice.
runner::case route_last_counts_taken {
    set counts [flow_report::route_counts [case_text flow_route.json] [case_text flow_finish.json]]
    runner::true [expr {[dict get $counts drc] == 3 && [dict get $counts antenna] == 0}] \
        "the counts are $counts, not those after the repair"
}

runner::case route_counts_summed {
    lassign [counted_texts] route finish
    set counts [flow_report::route_counts $route $finish]
    runner::true [expr {$counts eq {drc 3 antenna 1 slew 2 capacitance 4 fanout 8}}] "the counts are $counts"
    set total [flow_report::route_violations $route $finish]
    runner::true [expr {$total == 18}] "the total is $total, not 18"
}

runner::case route_without_final_count_fails {
    runner::fails {flow_report::route_violations [case_text flow_route_unfinished.json] \
        [case_text flow_finish.json]} "appears 0 times"
}

runner::case route_missing_count_fails {
    lassign [counted_texts] route finish
    foreach metric {
        detailedroute__route__drc_errors
        detailedroute__antenna__violating__nets
        finish__timing__drv__max_slew
        finish__timing__drv__max_cap
        finish__timing__drv__max_fanout
    } {
        set pattern "\n\\s*\"$metric\": \[0-9\]+,?"
        set short_route [regsub -all $pattern $route ""]
        set short_finish [regsub -all $pattern $finish ""]
        runner::true [expr {$short_route ne $route || $short_finish ne $finish}] "$metric is not in the cases"
        runner::fails {flow_report::route_violations $short_route $short_finish} "metric $metric appears 0 times"
    }
}

runner::case route_repeated_count_fails {
    lassign [counted_texts] route finish
    set finish [string map {"\n\}" ",\n    \"finish__timing__drv__max_cap\": 0\n\}"} $finish]
    runner::fails {flow_report::route_violations $route $finish} "max_cap appears 2 times"
}

runner::case route_garbled_count_fails {
    set text [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 3x}} \
        [case_text flow_route.json]]
    runner::fails {flow_report::route_violations $text [case_text flow_finish.json]} "not a number"
}

runner::case route_not_finite_fails {
    set text [string map {{"finish__timing__drv__max_slew": 0} {"finish__timing__drv__max_slew": NaN}} \
        [case_text flow_finish.json]]
    runner::fails {flow_report::route_violations [case_text flow_route.json] $text} "not a number"
}

runner::case route_fractional_count_fails {
    set text [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 2.5}} \
        [case_text flow_route.json]]
    runner::fails {flow_report::route_violations $text [case_text flow_finish.json]} "not a count"
}

runner::case route_negative_count_fails {
    set text [string map {{"detailedroute__antenna__violating__nets": 0} {"detailedroute__antenna__violating__nets": -1}} \
        [case_text flow_route.json]]
    runner::fails {flow_report::route_violations $text [case_text flow_finish.json]} "not a count"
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
    runner::near [dict get $slacks slow_hot setup] 0.5100 1e-9
    runner::near [dict get $slacks slow_hot hold] 0.9500 1e-9
    runner::near [dict get $slacks fast setup] 9.0991 1e-9
    runner::near [dict get $slacks fast hold] 0.1830 1e-9
}

runner::case figures_known {
    set figures [flow_report::figures [case_file flow_route.json] [case_file flow_finish.json] \
        [case_file flow_corners.rpt]]
    runner::true [expr {[dict get $figures route_violations] == 3}] "route_violations is not 3"
    runner::near [dict get $figures slack_slow_ns] 0.4125 1e-9
    runner::near [dict get $figures slack_slow_hot_ns] 0.5100 1e-9
    runner::near [dict get $figures slack_fast_ns] 0.1830 1e-9
}

runner::case corners_violated_negative {
    set slacks [flow_report::corner_slacks [case_text flow_corners_violated.rpt]]
    runner::near [dict get $slacks slow setup] -1.25 1e-9
    runner::near [dict get $slacks fast hold] -0.0425 1e-9
}

runner::case corners_garbled_slack_fails {
    runner::fails {flow_report::corner_slacks [case_text flow_corners_garbled.rpt]} "does not hold"
}

# Endpoint lines
runner::case corners_lost_column_fails {
    foreach {line short} {
        {3.2500 (MET)}  {5.0000    1.7500    3.2500 (MET)}
        {1.4000 (MET)}  {0.1000    1.5000    1.4000 (MET)}
    } {
        set text [string map [list $short [lrange $short 1 end]] [case_text flow_corners.rpt]]
        runner::fails {flow_report::corner_slacks $text} "does not hold a required time"
    }
}

runner::case corners_lost_slack_fails {
    set text [string map {{0.1000    0.2830    0.1830 (MET)} {0.1000    0.2830 (MET)}} \
        [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "does not hold a required time"
}

runner::case corners_setup_not_difference_fails {
    set text [string map {{1.9000    3.1000 (MET)} {1.9000    3.1003 (MET)}} [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "setup slack 3.1003"
}

runner::case corners_hold_not_difference_fails {
    set text [string map {{1.8000    0.9500 (MET)} {1.8000    0.9497 (MET)}} [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "hold slack 0.9497"
}

# A hold slack taken the setup way round, required less arrival
runner::case corners_hold_sign_fails {
    set text [string map {{0.2400    0.5412    0.3012 (MET)} {0.5412    0.2400    0.3012 (MET)}} \
        [case_text flow_corners.rpt]]
    runner::fails {flow_report::corner_slacks $text} "not the difference"
}

# One unit in the last printed place is within the rounding of three numbers
runner::case corners_rounded_difference_passes {
    set text [string map {{1.9000    3.1000 (MET)} {1.9000    3.1001 (MET)}} [case_text flow_corners.rpt]]
    set slacks [flow_report::corner_slacks $text]
    runner::near [dict get $slacks slow_hot setup] 0.5100 1e-9
}

# Groups at each corner
runner::case corners_group_missing_fails {
    set text [case_text flow_corners.rpt]
    set start [string first "min_delay/hold group bus" $text [string first "Corner: slow_hot" $text]]
    set end [string first "Corner: fast" $text]
    set text [string replace $text $start [expr {$end - 1}]]
    runner::fails {flow_report::corner_slacks $text} "hold group 'bus' at slow is missing at slow_hot"
}

runner::case corners_group_added_fails {
    set text [case_text flow_corners.rpt]
    set group "max_delay/setup group spare\n\nEndpoint\n---\ntrimh (output)    5.0000    2.0000    3.0000 (MET)\n\n"
    set text [string map [list "Corner: fast\n" "Corner: fast\n$group"] $text]
    runner::fails {flow_report::corner_slacks $text} "setup group 'spare' at fast is missing at slow"
}

runner::case corners_group_renamed_fails {
    set text [case_text flow_corners.rpt]
    set at [string last "min_delay/hold group bus" $text]
    set text [string replace $text $at [expr {$at + 23}] "min_delay/hold group bux"]
    runner::fails {flow_report::corner_slacks $text} "hold group 'bus' at slow is missing at fast"
}

runner::case corners_group_repeated_fails {
    set text [case_text flow_corners.rpt]
    set at [string last "min_delay/hold group bus" $text]
    set text [string replace $text $at [expr {$at + 23}] "min_delay/hold group clk"]
    runner::fails {flow_report::corner_slacks $text} "hold group 'clk' at fast is reported twice"
}

runner::case corners_hot_missing_fails {
    set text [case_text flow_corners.rpt]
    set start [string first "Corner: slow_hot" $text]
    set text [string replace $text $start [expr {[string first "Corner: fast" $text] - 1}]]
    runner::fails {flow_report::corner_slacks $text} "no setup slack at corner slow_hot"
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
    set text [string map {{0.1000    0.2830    0.1830 (MET)} {0.2830    0.1000   -0.1830 (MET)}} \
        [case_text flow_corners.rpt]]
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
