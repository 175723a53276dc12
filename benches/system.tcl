# ----------------------------------------------------------------------------
# system.tcl  whole-circuit transient at one stream density
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts blocks.tcl]

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------
# RST_N at 30 us, a settling slot and five trial slots and a verify slot of
# 16 clocks, so DONE rises at the 112th rising edge after release. The analog
# clock and the stream start two clocks before DONE, and the FIR fills within
# the 20 us that each density gets to settle.
set period     $bench::period
set first_rise $bench::first_rise
set release    $bench::release
set done_time  [bench::edge $release 112]
set clock_on   [expr {$done_time - 2 * $period}]
set settle     20e-6
set window     128

# ----------------------------------------------------------------------------
# Step control
# ----------------------------------------------------------------------------
# Loosened truncation-error control moved the comparator's decisions, since
# the StrongARM then regenerates within one or two steps. The run therefore
# stops after the last decision, before the analog clock starts, and resumes
# with xtrtol at 14 for the switching clocks. A TMAX of 500 ns left every
# decision of the search where the plain 50 ns put it at all three corners.
# Trials of make slice override these through ESSTILT_TMAX, ESSTILT_XTRTOL
# (from the start) and ESSTILT_LATE_XTRTOL, where an empty value keeps the
# plain setting.
proc trial {name default} {
    global env
    return [expr {[info exists env($name)] ? $env($name) : $default}]
}
set tmax        [trial ESSTILT_TMAX 500n]
set xtrtol      [trial ESSTILT_XTRTOL ""]
set late_xtrtol [trial ESSTILT_LATE_XTRTOL 14]
set late_start  [expr {$done_time - 3 * $period}]

set density  [expr {int(round([bench::env_number SIGNOFF_DENSITY]))}]
set slice    [trial ESSTILT_SLICE 0]
if {$density ni {1 4 7}} {
    error "system: density must be 1, 4 or 7 eighths, not $density"
}

# The 7/8 run takes 1/8 from 40 clocks before DONE, so that the FIR is full at
# DONE, holds it for 12 us after DONE, when the output has settled within
# 0.1% of full scale, and then steps.
if {$density == 7} {
    set step_time [expr {$done_time + 12e-6 + $period / 2}]
    set levels [list 1 [expr {$done_time - 40 * $period}] 7 $step_time]
    set window_start [expr {$step_time - $period / 2 + $settle}]
} else {
    set step_time ""
    set levels [list $density $clock_on]
    set window_start [expr {$done_time + $settle}]
}
set window_stop [expr {$window_start + $window * $period}]
set stop_time   [expr {$window_stop + 0.1e-6}]

# A slice for CPU projection: 20 switching clocks after DONE
if {$slice} {
    set stop_time [expr {$done_time + 20 * $period}]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set dir [bench::run_dir]
set vvp [bench::compile_logic $dir]

set far1 "xdut.xs1_31"
set far2 "xdut.xs2_31"
set saves [list v(outp) v(outn) i(vdd) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trimh) v(rst_n) v(bs) v(cmp)]
foreach cell [list $far1 $far2] {
    foreach node {gpa gpb gna gnb gpv gnv} {
        lappend saves v($cell.$node)
    }
}
# drain margins of the pairs at both ends of each phase line segment
set margins {}
foreach k {0 15 16 31} {
    foreach {device model} [bench::pair_devices $k] {
        foreach bench {1 2} {
            set handle "@m.xdut.xgen$bench.$device.m$model"
            lappend saves "${handle}\[vds\]" "${handle}\[vdsat\]"
            lappend margins $handle
        }
    }
}

set deck [bench::header "esstilt system bench, density $density/8"]
append deck [bench::clock_source $clock_on $first_rise $period]
append deck [bench::stream_source $levels $first_rise $period $stop_time]
append deck [bench::reset_source [list $release]]
append deck ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\n"
append deck [bench::include benches/harness.sp]
# Device bypass skips the loads of devices whose voltages have not moved. It
# cut the 20-clock slice by about a quarter, with the level of the last ten
# clocks within 0.12 mV of the plain run at tt, slow_cold and fast_hot.
append deck ".option noinit klu bypass=1\n.control\nset num_threads=1\n"
append deck "save [join $saves]\n"
if {$xtrtol ne ""} {
    append deck "set xtrtol=$xtrtol\n"
}
if {$slice} {
    append deck "rusage all\n"
}
if {$late_xtrtol ne ""} {
    append deck "stop when time > [format %.4fu [expr {$late_start * 1e6}]]\n"
    append deck "tran 1n $stop_time 0 $tmax\n"
    append deck "delete all\nset xtrtol=$late_xtrtol\nresume\n"
} else {
    append deck "tran 1n $stop_time 0 $tmax\n"
}
if {$slice} {
    append deck "rusage all\n"
}
set index 0
foreach handle $margins {
    append deck "let margin$index = abs(${handle}\[vds\]) - abs(${handle}\[vdsat\])\n"
    incr index
}
append deck "let vdiff = v(outp) - v(outn)\n"
append deck "let idd = -i(vdd)\n"
set vectors {vdiff idd v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trimh) v(rst_n) v(bs) v(cmp)}
for {set index 0} {$index < [llength $margins]} {incr index} {
    lappend vectors margin$index
}
append deck [bench::write_record $dir/record.txt $vectors]
set vectors {}
foreach cell [list $far1 $far2] {
    foreach node {gpa gpb gna gnb gpv gnv} {
        lappend vectors v($cell.$node)
    }
}
append deck [bench::write_record $dir/gates.txt $vectors]
append deck "quit\n.endc\n.end\n"

set log [bench::run_ngspice $dir system $deck [expr {$late_xtrtol ne ""}]]
set cpu [bench::cpu_seconds $log]
set transient_end [bench::process_cpu]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set record [measure::read_table $dir/record.txt]
set times  [measure::column $record time]
set vdiff  [measure::column $record vdiff]
set vdd    [bench::env_number SIGNOFF_VDD]
bench::judge_reversals [bench::logic_inputs $record $vdd]

set done_seen [lindex [measure::crossings $times [measure::column $record v(done)] [expr {$vdd / 2}] rise] 0]
if {$done_seen eq "" || abs($done_seen - $done_time) > $period} {
    error "system: DONE rose at '$done_seen', expected near $done_time"
}

bench::figure trim_code [bench::trim_code $record $vdd]

if {$slice} {
    bench::slice_figures $record $log $done_time
    exit 0
}
bench::figure cpu_s $cpu

set ideal [expr {(2.0 * $density / 8.0 - 1.0) * 0.8}]
set mean  [measure::window_mean $times $vdiff $window_start $window_stop]
bench::figure dc_level_v $mean
bench::figure dc_error_pct [expr {abs($mean - $ideal) / 1.6 * 100.0}]

if {$density == 4} {
    set idd [measure::window_mean $times [measure::column $record idd] $window_start $window_stop]
    bench::figure idd_ma [expr {$idd * 1e3}]
}

if {$density == 7} {
    set before [measure::window_mean $times $vdiff [expr {$step_time - 8 * $period}] $step_time]
    set span [expr {int(round(($window_stop - $step_time) / $period)) - 1}]
    set settle_us [measure::settle_time $times $vdiff $step_time $before $mean $period $span 0.01]
    bench::figure settle_us [expr {$settle_us * 1e6}]
}

# smallest drain margin over the density window
set columns {}
for {set index 0} {$index < [llength $margins]} {incr index} {
    lappend columns [measure::column $record margin$index]
}
set low [measure::window_min $times $columns $window_start $window_stop]
bench::figure drain_margin_mv [expr {$low * 1e3}]

# non-overlap at the switch gates of the farthest cell of each bench
# Every gap at the two far cells after the search is read, for reference
# only. The time step is the simulator's own, and with xtrtol at 14 one step
# of up to 2.9 ns can hold a switch gate's crossing, which moves the crossing
# read by interpolation by as much, so gap_step_ns prints the longest step
# that holds a gap's turn-off or turn-on beside the gaps. The phase_gap deck
# holds the rows of the gap at a 0.1 ns step limit.
set gates [measure::read_table $dir/gates.txt]
set gtimes [measure::column $gates time]
set half [expr {$vdd / 2}]
set pairs {}
foreach cell [list $far1 $far2] {
    set data {}
    foreach node {gpa gpb} {
        lappend data [list $gtimes [measure::column $gates v($cell.$node)] $half fall]
    }
    foreach node {gna gnb} {
        lappend data [list $gtimes [measure::column $gates v($cell.$node)] $half rise]
    }
    set idle [list \
        [list $gtimes [measure::column $gates v($cell.gpv)] $half fall] \
        [list $gtimes [measure::column $gates v($cell.gnv)] $half rise]]
    lappend pairs {*}[measure::gap_pairs $data $idle $done_time [expr {$period / 4}]]
    lappend pairs {*}[measure::gap_pairs $idle $data $done_time [expr {$period / 4}]]
}
if {[llength $pairs] == 0} {
    error "system: no gap found at the far cells' switch gates"
}
set all_gaps {}
set longest 0.0
foreach pair $pairs {
    lassign $pair off on
    lappend all_gaps [expr {$on - $off}]
    set longest [expr {max($longest, [measure::step_at $gtimes $off], [measure::step_at $gtimes $on])}]
}
bench::figure gap_min_ns [expr {[tcl::mathfunc::min {*}$all_gaps] * 1e9}]
bench::figure gap_max_ns [expr {[tcl::mathfunc::max {*}$all_gaps] * 1e9}]
bench::figure gap_count [llength $all_gaps]
bench::figure gap_step_ns [expr {$longest * 1e9}]

# ----------------------------------------------------------------------------
# Model on the same stream
# ----------------------------------------------------------------------------
# Parameters from block runs at this corner. The transistors are silent in
# transient, so the model runs without its noise sources. Its pairs switch at
# the clock edges, since on the records of the CI run of 29e2177 the
# activation delays moved the model's level by at most 1.5 uV and left every
# trim code in place, so the block runs leave out the noise analyses and the
# activation run.
set model_dir [file join $dir model]
file mkdir $model_dir
set parameters [blocks::nominal $model_dir 0 0]
set params [file join $model_dir params.txt]
blocks::write_params $params $parameters {spreads noise delays}
set stream [file join $model_dir stream.txt]
bench::write_stream $stream [bench::stream_bits $levels $first_rise $period $stop_time]
set vvp [bench::compile_model $model_dir model_record]
lassign [bench::run_model $vvp [file join $model_dir record.log] \
    [list params=$params stream=$stream out=[file join $model_dir record.txt] nonoise]] text model_cpu
set model_record [bench::read_model_record [file join $model_dir record.txt]]
set model_mean [bench::model_window_mean $model_record $window_start $window_stop]

puts "system: the figures below come from the real-number model, not the transistors"
bench::figure model_level_v $model_mean
bench::figure model_trim_code [lindex [dict get $model_record code] end]
bench::figure model_agree_pct [expr {abs($model_mean - $mean) / 1.6 * 100.0}]
bench::figure model_cpu_s $model_cpu

# ----------------------------------------------------------------------------
# Cost of the part after the transient
# ----------------------------------------------------------------------------
set total [bench::process_cpu]
bench::figure after_cpu_s [expr {$total - $transient_end}]
bench::figure after_share_pct [expr {100.0 * ($total - $transient_end) / $total}]
