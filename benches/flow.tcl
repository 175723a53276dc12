# ----------------------------------------------------------------------------
# flow.tcl  routing and corner slack of the logic's stock flow
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts flow_report.tcl]

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
set dir [bench::run_dir]
set log [file join $dir flow.log]
set script [file join $bench::root flow flow.tcl]
set failed [catch {exec tclsh $script $dir >& $log}]
set lines [split [string trimright [flow_report::read_text $log]] \n]
if {$failed} {
    puts stderr [join [lrange $lines end-39 end] \n]
    error "flow: the flow script failed, see $log"
}
puts [lindex $lines end]

set final [file join $dir results sky130hd esstilt_logic base 6_final.gds]
if {![file isfile $final]} {
    error "flow: the flow left no $final"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
flow_report::check_logs [flow_report::run_logs $dir]
lassign [flow_report::run_files $dir] route finish corners
set counts [flow_report::route_counts [flow_report::read_text $route] [flow_report::read_text $finish]]
puts "flow: route violations by kind: [join [lmap {name value} $counts {list $name $value}] {, }]"

set figures [flow_report::figures $route $finish $corners]
foreach name {route_violations slack_slow_ns slack_slow_hot_ns slack_fast_ns} {
    bench::figure $name [dict get $figures $name]
}
