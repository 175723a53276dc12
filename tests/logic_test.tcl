# ----------------------------------------------------------------------------
# logic_test.tcl  counts of the logic programs and the logic bench
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]
source [file join $root scripts bench.tcl]

set dir [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_logic_test_[pid]]
file delete -force $dir
file mkdir $dir

# ----------------------------------------------------------------------------
# Counts of the logic bench
# ----------------------------------------------------------------------------
runner::case counts_of_a_clean_run {
    runner::true [expr {[bench::check_counts "start\n1214 passed, 0 failed\n"] eq {1214 0}}] "wrong counts"
}

runner::case counts_with_failures {
    set text "FAIL imbalance 0.0130: final code 0, expected 18\nFAIL cycle 3: TAP1 steady\n40 passed, 2 failed\n"
    runner::true [expr {[bench::check_counts $text] eq {40 2}}] "wrong counts"
}

runner::case missing_count_fails {
    runner::fails {bench::check_counts "FAIL a\nsearch done\n"} "no line"
}

runner::case empty_output_fails {
    runner::fails {bench::check_counts ""} "no line"
}

runner::case garbled_count_fails {
    runner::fails {bench::check_counts "40 passed, two failed\n"} "is not"
    runner::fails {bench::check_counts "40 passed, 0 failed, 3 skipped\n"} "is not"
    runner::fails {bench::check_counts "passed, failed\n"} "is not"
}

runner::case repeated_count_fails {
    runner::fails {bench::check_counts "40 passed, 0 failed\n40 passed, 0 failed\n"} "2 count lines"
}

runner::case count_against_fail_lines_fails {
    runner::fails {bench::check_counts "FAIL a\n40 passed, 0 failed\n"} "1 FAIL lines"
    runner::fails {bench::check_counts "40 passed, 1 failed\n"} "0 FAIL lines"
}

runner::case no_check_fails {
    runner::fails {bench::check_counts "0 passed, 0 failed\n"} "no check"
}

# ----------------------------------------------------------------------------
# Count of the reset test
# ----------------------------------------------------------------------------
runner::case unknown_outputs_clean {
    set text "73 of 73 output bits unknown before reset\n0 unknown output bits in 5051 samples\n"
    runner::true [expr {[bench::unknown_outputs $text] eq {0 5051}}] "wrong count"
}

runner::case unknown_outputs_counted {
    runner::true [expr {[bench::unknown_outputs "2432 unknown output bits in 5052 samples"] eq {2432 5052}}] "wrong count"
}

runner::case unknown_outputs_missing_fails {
    runner::fails {bench::unknown_outputs "73 of 73 output bits unknown before reset\n"} "no line"
    runner::fails {bench::unknown_outputs ""} "no line"
}

runner::case unknown_outputs_garbled_fails {
    runner::fails {bench::unknown_outputs "x unknown output bits in 5051 samples\n"} "is not"
    runner::fails {bench::unknown_outputs "-1 unknown output bits in 5051 samples\n"} "is not"
    runner::fails {bench::unknown_outputs "0 unknown output bits\n"} "is not"
}

runner::case unknown_outputs_repeated_fails {
    runner::fails {bench::unknown_outputs "0 unknown output bits in 5 samples\n0 unknown output bits in 5 samples\n"} \
        "2 count lines"
}

runner::case unknown_outputs_without_samples_fail {
    runner::fails {bench::unknown_outputs "0 unknown output bits in 0 samples\n"} "no sample"
}

# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------
runner::case program_that_stops_fails {
    set vvp [bench::compile_bench $dir logic_bench]
    runner::fails {bench::run_model $vvp [file join $dir no_params.log] {}} "failed"
}

runner::case missing_program_fails {
    runner::fails {bench::compile_bench $dir logic_absent} "did not compile"
}

# The whole command bench in a run folder of its own, on the product logic
runner::case logic_bench_clean_on_the_product_logic {
    set run [file join $dir run]
    set output [exec env SIGNOFF_DIR=$run tclsh [file join $root benches logic.tcl] 2>@1]
    runner::true [regexp -line {^failures = 0$} $output] "the logic bench failed: $output"
    runner::true [regexp -line {^unknown_outputs = 0$} $output] "the reset test saw unknown outputs: $output"
    runner::true [regexp -line {^checks = [1-9]\d*$} $output] "no check counted: $output"
}

file delete -force $dir
runner::finish
