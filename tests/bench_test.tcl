# ----------------------------------------------------------------------------
# bench_test.tcl  ngspice runs of the command benches
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]
source [file join $root scripts bench.tcl]

set dir [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_bench_test_[pid]]
file delete -force $dir
file mkdir $dir

set divider "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"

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

runner::case missing_cpu_time_fails {
    runner::true [catch {bench::cpu_seconds "no time here"}] "a log without CPU time gave a figure"
}

file delete -force $dir
runner::finish
