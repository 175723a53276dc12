# ----------------------------------------------------------------------------
# logic.tcl  logic bench and reset test around the model
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir    [bench::run_dir]
set params [file join $bench::root tests cases model_params.txt]

# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------
set vvp [bench::compile_bench $dir logic_bench]
lassign [bench::run_model $vvp [file join $dir logic_bench.log] [list params=$params]] text cpu
lassign [bench::check_counts $text] passed failed
foreach line [regexp -all -inline -line {^FAIL .*$} $text] {
    puts "logic: $line"
}
puts "logic: failures and checks come from benches/logic_bench.sv, the product logic around the model on [file tail $params]"
bench::figure failures    $failed
bench::figure checks      $passed
bench::figure bench_cpu_s $cpu

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
set vvp [bench::compile_bench $dir logic_reset]
lassign [bench::run_model $vvp [file join $dir logic_reset.log] [list params=$params]] text cpu
lassign [bench::unknown_outputs $text] unknown samples
puts "logic: unknown_outputs counts the unknown output bits of benches/logic_reset.sv from RST_N falling on unknown inputs"
bench::figure unknown_outputs $unknown
bench::figure reset_samples   $samples
bench::figure reset_cpu_s     $cpu
