# ----------------------------------------------------------------------------
# calib.tcl  start-up search and residual P/N imbalance of each bench
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------
# With the argument reset, the search runs a second time after the output has
# been driven to negative full scale (bench::search_timeline).
set mode [expr {$argc ? [lindex $argv 0] : "power_up"}]
set timeline  [bench::search_timeline $mode]
set pre_stop  [dict get $timeline pre_stop]
set post_stop [dict get $timeline post_stop]
set span      2e-6

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
set dir [bench::run_dir]
set vvp [bench::compile_logic $dir]
bench::run_ngspice $dir calib \
    [bench::search_deck "esstilt calibration bench, $mode" $timeline $vvp $dir/record.txt]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set record [measure::read_table $dir/record.txt]
set vdd    [bench::env_number SIGNOFF_VDD]
bench::judge_reversals [bench::logic_inputs $record $vdd]
bench::search_done $record $timeline $vdd

lassign [bench::imbalance $record [expr {$pre_stop - $span}] $pre_stop] pre pre_sum
lassign [bench::imbalance $record [expr {$post_stop - $span}] $post_stop] post post_sum

bench::figure pre_pct $pre
bench::figure post_pct $post
bench::figure pre_sum_pct $pre_sum
bench::figure post_sum_pct $post_sum
bench::figure trim_code [bench::trim_code $record $vdd]
