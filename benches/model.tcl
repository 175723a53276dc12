# ----------------------------------------------------------------------------
# model.tcl  block runs and parameter file of the real-number model
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts blocks.tcl]
source [file join [file dirname [info script]] .. scripts spectrum.tcl]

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
# Parameters found
# ----------------------------------------------------------------------------
set units [concat {*}[lmap b {1 2} {lmap k [blocks::range 32] {list ip_${b}_$k in_${b}_$k}}]]
set currents [lmap name [concat {*}$units] {dict get $parameters $name}]
set delays [lmap name [lsearch -all -inline [dict keys $parameters] delay_*] {dict get $parameters $name}]

puts "model: the parameter figures below come from the block runs of the transistors at this corner, the array extracted"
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

# ----------------------------------------------------------------------------
# Model programs
# ----------------------------------------------------------------------------
# Every figure from here on comes from the real-number model, run on the
# parameters above.
set period     $bench::period
set first_rise $bench::first_rise
set done_time  [bench::edge $bench::release 112]
set draws_vvp  [bench::compile_model $dir model_draws]
set record_vvp [bench::compile_model $dir model_record]
set model_cpu  0.0

# ----------------------------------------------------------------------------
# Search over mismatch draws
# ----------------------------------------------------------------------------
# One line a draw: index, final code, pre-trim and post-search imbalance of
# the worse bench in percent
set draws 1000
lassign [bench::run_model $draws_vvp [file join $dir draws.log] \
    [list params=$params draws=$draws seed=$seed]] text cpu
set model_cpu [expr {$model_cpu + $cpu}]
set codes {}
set pre {}
set residues {}
foreach row [bench::draw_results $text] {
    lassign $row index code before after
    lappend codes $code
    lappend pre $before
    lappend residues $after
}
if {[llength $residues] != $draws} {
    error "model: [llength $residues] draws reported in draws.log, $draws expected"
}

puts "model: cal_* come from the model, $draws seeded mismatch draws of the search with comparator and TIA offsets"
bench::figure cal_worst_pct     [tcl::mathfunc::max {*}$residues]
bench::figure cal_mean_pct      [expr {[tcl::mathop::+ {*}$residues] / $draws}]
bench::figure cal_pre_worst_pct [tcl::mathfunc::max {*}$pre]
bench::figure cal_code_min      [tcl::mathfunc::min {*}$codes]
bench::figure cal_code_max      [tcl::mathfunc::max {*}$codes]

# ----------------------------------------------------------------------------
# Second harmonic of a 1 kHz half-scale sine
# ----------------------------------------------------------------------------
# The sine starts 12 us after DONE and the record takes 65,536 clocks from
# 64 clocks later, when the FIR and the TIA pole have settled. Means of 32
# clocks give 2,048 samples at 62.5 kHz for the transform.
set sine_start  [expr {$done_time + 12e-6}]
set sine_first  [expr {int(round(($sine_start - $first_rise) / $period)) + 64}]
set sine_clocks 65536
set bits [spectrum::sigma_delta 0.5 1000 $sine_start [expr {$sine_first + $sine_clocks + 1}] $first_rise $period]
# the record's stream file holds the bit set at each falling edge, which
# the logic takes at the rising edge after it
set stream [file join $dir sine_stream.txt]
bench::write_stream $stream [lrange $bits 1 end]
lassign [bench::run_model $record_vvp [file join $dir sine.log] \
    [list params=$params stream=$stream out=[file join $dir sine.txt] seed=$seed]] text cpu
set model_cpu [expr {$model_cpu + $cpu}]
set means [bench::model_clock_means [file join $dir sine.txt] $sine_first $sine_clocks]
set samples {}
for {set i 0} {$i < $sine_clocks} {incr i 32} {
    lappend samples [expr {[tcl::mathop::+ {*}[lrange $means $i [expr {$i + 31}]]] / 32.0}]
}
puts "model: h2_dbc and h3_dbc come from the model, with its noise, on a second-order modulator's stream"
bench::figure h2_dbc [spectrum::harmonic_dbc $samples 62500 1000 2]
bench::figure h3_dbc [spectrum::harmonic_dbc $samples 62500 1000 3]

# ----------------------------------------------------------------------------
# Noise record against the model's density
# ----------------------------------------------------------------------------
# Full scale from 40 clocks before DONE, as in the system bench, and 32,768
# clock means (16 ms) from 20 us after DONE. Welch's estimate must lie within
# 30% of the model's own density from 2 kHz to 10 kHz and within 15% from
# 10 kHz to 50 kHz (the density of the clock means, which the record program
# writes at full scale), or the tilt figure below would rest on a density
# that the model's time record does not show. Over seeds 7 to 11 on a round
# parameter file the two bands read 0.87 to 1.20 and 0.97 to 1.03, so the
# bounds sit about three times that scatter away. The record is too short to
# check the density below 2 kHz.
set noise_first [expr {int(round(($done_time + 20e-6 - $first_rise) / $period))}]
set noise_clocks 32768
set levels [list 8 [expr {$done_time - 40 * $period}]]
set bits [bench::stream_bits $levels $first_rise $period [expr {$first_rise + ($noise_first + $noise_clocks + 1) * $period}]]
set stream [file join $dir noise_stream.txt]
bench::write_stream $stream $bits
set density_path [file join $dir density.txt]
lassign [bench::run_model $record_vvp [file join $dir noise.log] \
    [list params=$params stream=$stream out=[file join $dir noise.txt] seed=[expr {$seed + 1}] density=$density_path]] text cpu
set model_cpu [expr {$model_cpu + $cpu}]
set means [bench::model_clock_means [file join $dir noise.txt] $noise_first $noise_clocks]
lassign [spectrum::welch $means [expr {1.0 / $period}] 2048] frequencies estimate
set table [measure::read_columns $density_path 2]
lassign $table table_f table_s
set model_s [spectrum::interpolate $table_f $table_s $frequencies]
set ratios {}
foreach {low high least most} {2e3 10e3 0.7 1.3 10e3 50e3 0.85 1.15} {
    set ratio [expr {[spectrum::band_mean $frequencies $estimate $low $high] / [spectrum::band_mean $frequencies $model_s $low $high]}]
    lappend ratios $ratio
    if {$ratio < $least || $ratio > $most} {
        error [format "model: the time record's noise from %.0f Hz to %.0f Hz is %.2f times the model's density" $low $high $ratio]
    }
}
bench::figure noise_check_low  [lindex $ratios 0]
bench::figure noise_check_high [lindex $ratios 1]

# ----------------------------------------------------------------------------
# Tilt noise through the mirror
# ----------------------------------------------------------------------------
# The model's full-scale output density times the mirror's squared response
# (700 Hz, Q of 100) and (13 degrees / 0.8 V) squared, from 10 Hz to 50 kHz
set grid [spectrum::log_grid 10 50e3 40000]
set output [spectrum::interpolate $table_f $table_s $grid]
set tilt {}
foreach f $grid value $output {
    lappend tilt [expr {$value * [spectrum::mirror_gain $f 700 100] * (13.0 / 0.8) ** 2}]
}
set output_rms [expr {sqrt([spectrum::integrate_density $grid $output])}]
puts "model: tilt_mdeg and model_noise_uvrms come from the model's output density at full scale"
bench::figure model_noise_uvrms [expr {1e6 * $output_rms}]
bench::figure tilt_mdeg [expr {1e3 * sqrt([spectrum::integrate_density $grid $tilt])}]
bench::figure model_cpu_s $model_cpu
