# ----------------------------------------------------------------------------
# bench_test.tcl  ngspice runs of the command benches
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]

set dir [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_bench_test_[pid]]
file delete -force $dir
file mkdir $dir

set divider "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"

runner::case draw_results_keep_result_lines {
    set rows [bench::draw_results "VCD info: none\n0 15.5 0.0605 0.1924\n1 16.0 0.3 0.2\nmodel cpu 0.02 0.00\n"]
    runner::true [expr {[llength $rows] == 2}] "[llength $rows] result lines, expected 2"
    runner::true [expr {[lindex $rows 0 3] eq "0.1924"}] "first row is '[lindex $rows 0]'"
}

runner::case draw_results_refuse_a_garbled_line {
    runner::fails {bench::draw_results "0 15.5 nan% 0.19\n"} "not a number"
}

runner::case clean_run_gives_cpu_time {
    set log [bench::run_ngspice $dir clean "$divider.control\nop\nprint v(b)\n.endc\n.end\n"]
    runner::true [regexp -line {^v\(b\) = 7\.50+e-01} $log] "the divider did not give 0.75 V"
    runner::true [expr {[bench::cpu_seconds $log] >= 0}] "no CPU time"
}

runner::case killed_run_says_killed {
    set script [file join $root tests cases kill_ngspice.sh]
    set status [catch {bench::run_ngspice $dir killed "$divider.control\nshell sh $script\nop\n.endc\n.end\n"} message]
    runner::true $status "a killed ngspice passed"
    runner::true [regexp {was killed} $message] "the message does not say killed: $message"
}

runner::case error_line_fails {
    set status [catch {bench::run_ngspice $dir broken "${divider}M1 b a 0 0 nokit_nfet\n.control\nop\n.endc\n.end\n"} message]
    runner::true $status "an ngspice error passed"
}

# The Icarus shim's line for a step back of the circuit behind the logic,
# here 48 ns before the clock edge at 45.75 us
set shim "shell echo \"Error: time reversal (4.575e-05->4.5702e-05) in Icarus Shim VPI!\"\n"

runner::case shim_step_back_needs_judging {
    bench::run_ngspice $dir shim "$divider.control\n${shim}op\n.endc\n.end\n"
    runner::true [catch {bench::figure level 1.0}] "a figure was printed with an unjudged step back"
    runner::true [expr {[bench::judge_reversals {45.0e-6 45.76e-6}] == 1}] "the step back was not counted"
    runner::true [expr {![catch {bench::figure level 1.0}]}] "no figure after the judgment"
}

runner::case shim_step_back_over_an_input_fails {
    bench::run_ngspice $dir shim "$divider.control\n${shim}op\n.endc\n.end\n"
    runner::true [catch {bench::judge_reversals {45.72e-6}} message] "an input inside the step back passed"
    runner::true [regexp {input of the logic changed} $message] "wrong refusal: $message"
}

runner::case shim_step_back_over_a_clock_edge_fails {
    set back "shell echo \"Error: time reversal (4.576e-05->4.5702e-05) in Icarus Shim VPI!\"\n"
    bench::run_ngspice $dir shim "$divider.control\n${back}op\n.endc\n.end\n"
    runner::true [catch {bench::judge_reversals {}} message] "a clock edge inside the step back passed"
    runner::true [regexp {clock edge} $message] "wrong refusal: $message"
}

runner::case shim_step_back_over_an_earlier_edge_fails {
    set back "shell echo \"Error: time reversal (4.575e-05->4.545e-05) in Icarus Shim VPI!\"\n"
    bench::run_ngspice $dir shim "$divider.control\n${back}op\n.endc\n.end\n"
    runner::true [catch {bench::judge_reversals {}} message] "a step back over the edge at 45.5 us passed"
    runner::true [regexp {clock edge} $message] "wrong refusal: $message"
}

runner::case shim_step_back_within_a_half_period_passes {
    set back "shell echo \"Error: time reversal (6.1749999e-05->6.159889826e-05) in Icarus Shim VPI!\"\n"
    bench::run_ngspice $dir shim "$divider.control\n${back}op\n.endc\n.end\n"
    runner::true [expr {[bench::judge_reversals {61.0e-6 62.0e-6}] == 1}] "a step back of 151 ns with no input inside failed"
}

runner::case missing_cpu_time_fails {
    runner::true [catch {bench::cpu_seconds "no time here"}] "a log without CPU time gave a figure"
}

# A temperature given in the control section before an analysis replaces the
# deck's .temp for that analysis and the ones after it
runner::case control_temperature_reaches_each_analysis {
    set deck "temperature\n.temp 0\n.model hot r tc1=0.01\nI1 0 a 1m\nR1 a 0 hot 1k\n"
    append deck ".control\nop\nprint v(a)\noption temp=85\nop\nprint v(a)\n.endc\n.end\n"
    set log [bench::run_ngspice $dir temperature $deck]
    set found [bench::analysis_temperatures $log]
    runner::true [expr {[llength $found] == 2}] "found the temperatures '$found'"
    runner::near [lindex $found 0] 0 1e-9
    runner::near [lindex $found 1] 85 1e-9
    runner::true [regexp -line {^v\(a\) = 1\.58} $log] "the second analysis did not run at 85 C"
}

runner::case search_timeline_of_both_modes {
    set power_up [bench::search_timeline power_up]
    runner::true [expr {[dict get $power_up clock] eq ""}] "the analog clock runs at power-up"
    runner::near [dict get $power_up pre_stop] 45.25e-6 1e-12
    runner::near [dict get $power_up post_stop] 85.75e-6 1e-12
    runner::near [dict get $power_up stop] 85.95e-6 1e-12
    set reset [bench::search_timeline reset]
    runner::near [lindex [dict get $reset starts] 1] 101.85e-6 1e-12
    runner::near [dict get $reset clock] 84.75e-6 1e-12
    runner::near [dict get $reset post_stop] 157.75e-6 1e-12
    runner::fails {bench::search_timeline warm} "search mode"
}

# Bench 1 at 1% with N short, bench 2 balanced, 8 mV across R_F
proc pair_record {p1 n1} {
    set record [dict create time {0 1e-6 2e-6}]
    foreach {name value} [list ip1 $p1 in1 $n1 ip2 -64e-6 in2 64e-6 rdrop 0.008] {
        dict set record $name [lrepeat 3 $value]
    }
    return $record
}

runner::case imbalance_of_the_worse_bench {
    lassign [bench::imbalance [pair_record -64e-6 63.36e-6] 0.5e-6 2e-6] worst summed
    runner::near $worst 1.0 1e-9
    runner::near $summed 1.0 1e-9
}

runner::case imbalance_of_a_dead_side_fails {
    runner::fails {bench::imbalance [pair_record -64e-6 1e-6] 0 2e-6} "not near 64 uA"
}

# ----------------------------------------------------------------------------
# Bit streams
# ----------------------------------------------------------------------------
runner::case stream_of_eighths_spreads_its_ones {
    set bits [bench::stream_bits {3 0} 250e-9 500e-9 [expr {250e-9 + 16 * 500e-9}]]
    runner::true [expr {$bits eq {0 0 1 0 0 1 0 1 0 0 1 0 0 1 0 1}}] "3/8 gave '$bits'"
}

runner::case stream_of_a_fraction_of_an_eighth {
    set bits [bench::stream_bits {0.25 0} 250e-9 500e-9 [expr {250e-9 + 64 * 500e-9}]]
    runner::true [expr {[tcl::mathop::+ {*}$bits] == 2 && [lsearch -all $bits 1] eq {31 63}}] \
        "1/32 gave ones at '[lsearch -all $bits 1]'"
}

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# Clocks of 500 ns ending at 1 us to 5 us with means 1 to 5 V
proc model_record_file {name lines} {
    global dir
    set path [file join $dir $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set model_lines {}
foreach k {1 2 3 4 5} {
    lappend model_lines [format "%.6e %d.0 15.5 0 1" [expr {0.5e-6 + $k * 0.5e-6}] $k]
}

runner::case model_window_takes_whole_clocks {
    set record [bench::read_model_record [model_record_file model_known.txt $model_lines]]
    # the clocks ending at 2 us, 2.5 us and 3 us (3, 4 and 5 V) lie inside
    # 1.5 us to 3 us, and the one ending at 1.5 us starts before it
    runner::near [bench::model_window_mean $record 1.5e-6 3.0e-6] 4.0 1e-12
    runner::near [lindex [dict get $record code] end] 15.5 1e-12
}

runner::case model_window_outside_record_fails {
    set record [bench::read_model_record [model_record_file model_known.txt $model_lines]]
    runner::fails {bench::model_window_mean $record 10e-6 12e-6} "no clock between"
}

runner::case model_clock_means_take_count_from_first {
    set means [bench::model_clock_means [model_record_file model_known.txt $model_lines] 1 3]
    runner::true [expr {$means eq {2.0 3.0 4.0}}] "clocks 1 to 3 gave '$means'"
}

runner::case model_clock_means_past_the_end_fail {
    runner::fails {bench::model_clock_means [model_record_file model_known.txt $model_lines] 3 3} "3 needed"
}

runner::case model_record_garbled_fails {
    set path [model_record_file model_garbled.txt [lreplace $model_lines 2 2 "2e-6 3.0x 15.5 0 1"]]
    runner::fails {bench::read_model_record $path} "not a number"
}

runner::case model_record_short_row_fails {
    set path [model_record_file model_short.txt [lreplace $model_lines 2 2 "2e-6 3.0 15.5 0"]]
    runner::fails {bench::read_model_record $path} "expected 5"
}

runner::case model_record_missing_fails {
    runner::fails {bench::read_model_record [file join $dir absent.txt]} "no table"
}

file delete -force $dir
runner::finish
