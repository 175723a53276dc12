# ----------------------------------------------------------------------------
# flow.tcl  search logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set seed 20261223

if {$argc > 1} {
    puts stderr "usage: tclsh flow/flow.tcl ?run_folder?"
    exit 2
}
set run [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build flow]}]]

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not name an OpenROAD-flow-scripts tree"
    exit 1
}
set flow_home [file normalize $env(FLOW_HOME)]

if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    puts stderr "flow: PDK_ROOT does not name a folder holding sky130A"
    exit 1
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
proc inside {path folder} {
    return [expr {$path eq $folder || [string first $folder/ $path] == 0}]
}
if {[inside $run $flow_home] || ([inside $run $root] && ![inside $run [file join $root build]])} {
    puts stderr "flow: the run folder $run lies in the flow or the source tree"
    exit 1
}

foreach folder {logs objects reports results home} {
    file delete -force [file join $run $folder]
}
file mkdir [file join $run home]

# The stock flow's metrics and reports give the worst corner alone. This
# hook, run in the flow's final session on its extracted parasitics, writes
# what the constraints leave unchecked and the worst path of each check
# group at each corner.
set hook [file join $run corners.tcl]
set channel [open $hook w]
puts $channel {set path $::env(REPORTS_DIR)/6_finish_corners.rpt
check_setup -verbose > $path
foreach corner $::env(CORNERS) {
    set channel [open $path a]
    puts $channel "Corner: $corner"
    close $channel
    report_checks -path_delay max -corner $corner -format end -digits 4 >> $path
    report_checks -path_delay min -corner $corner -format end -digits 4 >> $path
}}
close $channel

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# HOME is an empty folder of the run, so that no user setting of KLayout,
# Yosys or OpenROAD reaches the flow and nothing is written outside the run.
array set env [list \
    DESIGN_CONFIG         [file join $root flow config.mk] \
    FLOW_HOME             $flow_home \
    WORK_HOME             $run \
    POST_FINAL_REPORT_TCL $hook \
    NUM_CORES             1 \
    OR_SEED               $seed \
    TMPDIR                /tmp \
    HOME                  [file join $run home]]

cd $run
set command [list make -f [file join $flow_home Makefile] finish]
puts "+ [join $command]"
set start [clock milliseconds]
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: the OpenROAD flow failed: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------------
# CPU as each step's log records it
set cpu 0.0
foreach log [glob -nocomplain [file join $run logs * * * *.log]] {
    set channel [open $log r]
    foreach {whole user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read $channel]] {
        set cpu [expr {$cpu + $user + $system}]
    }
    close $channel
}
puts [format "flow: %.0f s wall, %.0f s CPU in the steps' logs, run folder %s" \
    [expr {([clock milliseconds] - $start) / 1000.0}] $cpu $run]
