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
set rows [lsearch -all -inline -regexp [split $text \n] {^0 }]
if {[llength $rows] != 1} {
    error "model_search: [llength $rows] result lines in search.log, one expected"
}
set values [regexp -all -inline {\S+} [lindex $rows 0]]
if {[llength $values] != 4} {
    error "model_search: the result line '[lindex $rows 0]' does not hold four numbers"
}
lassign $values index code before after
foreach value [list $code $before $after] {
    if {![string is double -strict $value]} {
        error "model_search: the result line '[lindex $rows 0]' holds '$value', not a number"
    }
}

puts "model_search: the figures below come from the model on the nominal die of this corner's block runs"
bench::figure code     $code
bench::figure pre_pct  $before
bench::figure post_pct $after
bench::figure block_cpu_s $cpu
bench::figure model_cpu_s $model_cpu
