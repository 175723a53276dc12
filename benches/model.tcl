# ----------------------------------------------------------------------------
# model.tcl  block runs and parameter file of the real-number model
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts blocks.tcl]

# The mismatch draws take this seed at every corner, so that a run repeats
set seed 20261221

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
set dir [bench::run_dir]
set nominal [blocks::nominal $dir]
set mismatch [blocks::mismatch $dir $seed $nominal]
set parameters [dict merge $nominal $mismatch]
set params [blocks::write_params [file join $dir params.txt] $parameters]

# ----------------------------------------------------------------------------
# Cost of the runs
# ----------------------------------------------------------------------------
set cpu 0.0
set peak 0.0
dict for {name log} [dict merge [dict get $nominal runs] [dict get $mismatch runs]] {
    set seconds [bench::cpu_seconds $log]
    set megabytes [dict get [bench::rusage $log] peak_mb]
    puts [format "model: run %s took %.1f s of CPU and at most %.0f MB" $name $seconds $megabytes]
    set cpu [expr {$cpu + $seconds}]
    set peak [expr {max($peak, $megabytes)}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set units [concat {*}[lmap b {1 2} {lmap k [blocks::range 32] {list ip_${b}_$k in_${b}_$k}}]]
set currents [lmap name [concat {*}$units] {dict get $parameters $name}]
set delays [lmap name [lsearch -all -inline [dict keys $parameters] delay_*] {dict get $parameters $name}]

bench::figure rf_ohm            [dict get $parameters rf]
bench::figure tau_us            [expr {1e6 * [dict get $parameters tau]}]
bench::figure tia_offset_mv     [expr {1e3 * [dict get $parameters tia_offset]}]
bench::figure cmp_threshold_mv  [expr {1e3 * [dict get $parameters cmp_threshold]}]
bench::figure unit_mean_ua      [expr {1e6 * [blocks::mean $currents]}]
bench::figure trim_w4_pct       [expr {1e2 * [dict get $parameters trim_w4]}]
bench::figure delay_min_ns      [expr {1e9 * [tcl::mathfunc::min {*}$delays]}]
bench::figure delay_max_ns      [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]
bench::figure unit_sigma_pct    [expr {1e2 * [dict get $parameters sigma_ip]}]
bench::figure unit_sigma_n_pct  [expr {1e2 * [dict get $parameters sigma_in]}]
bench::figure ratio_sigma_pct   [expr {1e2 * [dict get $parameters sigma_ratio]}]
bench::figure cmp_sigma_mv      [expr {1e3 * [dict get $parameters sigma_cmp]}]
bench::figure tia_sigma_mv      [expr {1e3 * [dict get $parameters sigma_tia]}]
bench::figure check_iref_pct    [expr {1e2 * [dict get $parameters check_i_ref]}]
bench::figure check_rf_pct      [expr {1e2 * [dict get $parameters check_r_f]}]
bench::figure pair_noise_pa     [expr {1e12 * sqrt([dict get $parameters noise_pair_white])}]
bench::figure pair_corner_hz    [dict get $parameters noise_pair_corner]
bench::figure bias_noise_pa     [expr {1e12 * sqrt([dict get $parameters noise_bias_white])}]
bench::figure bias_corner_hz    [dict get $parameters noise_bias_corner]
bench::figure tia_noise_pa      [expr {1e12 * sqrt([dict get $parameters noise_tia_white])}]
bench::figure tia_corner_hz     [dict get $parameters noise_tia_corner]
bench::figure block_cpu_s       $cpu
bench::figure block_peak_mb     $peak
