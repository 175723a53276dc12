# ----------------------------------------------------------------------------
# model_search.tcl  model's start-up search on the nominal die
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts blocks.tcl]

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# The search runs while CAL parks every pair, and with the noise off it
# reads neither a density nor a delay, so the runs leave out the noise
# analyses and the activation run.
set dir [bench::run_dir]
set parameters [blocks::nominal $dir 0 0]
set params [blocks::write_params [file join $dir params.txt] $parameters {spreads noise delays}]

set cpu 0.0
dict for {name log} [dict get $parameters runs] {
    set cpu [expr {$cpu + [bench::cpu_seconds $log]}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
set vvp [bench::compile_model $dir model_draws]
lassign [bench::run_model $vvp [file join $dir search.log] \
    [list params=$params draws=1 seed=1 nominal nonoise]] text model_cpu
set rows [bench::draw_results $text]
if {[llength $rows] != 1} {
    error "model_search: [llength $rows] result lines in search.log, one expected"
}
lassign [lindex $rows 0] index code before after

puts "model_search: the figures below come from the model on the nominal die of this corner's block runs"
bench::figure code     $code
bench::figure pre_pct  $before
bench::figure post_pct $after
bench::figure block_cpu_s $cpu
bench::figure model_cpu_s $model_cpu
