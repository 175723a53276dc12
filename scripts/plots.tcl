# ----------------------------------------------------------------------------
# plots.tcl  datasheet curves from a sign-off run's records
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

# RUN_NAME names the run in every plot, for example "CI of 37f22fc", since a
# run folder does not record its commit. A figure read off a record again
# must match the one that its bench printed, or the script stops.
set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc > 2} {
    puts stderr "usage: tclsh scripts/plots.tcl \[RUN_FOLDER \[RUN_NAME\]\]"
    exit 2
}
set run  [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build signoff esstilt]}]]
set name [expr {$argc > 1 ? [lindex $argv 1] : "run in $run"}]
set doc  [file join $root doc]
set work [file join $root build plots]
if {[auto_execok gnuplot] eq ""} {
    error "plots: gnuplot is not installed"
}
file delete -force $work
file mkdir $work

set corners {tt slow_cold fast_hot}
set colours {tt "#303030" slow_cold "#1f5fbf" fast_hot "#d0402a"}
set written {}

# ----------------------------------------------------------------------------
# Records and figures
# ----------------------------------------------------------------------------
proc need {path} {
    if {![file exists $path]} {
        error "plots: no record $path"
    }
    return $path
}

proc spec {args} {
    global run
    return [need [file join $run spec {*}$args]]
}

# Figures 'name = value' of a bench's log, each one a number
proc figures {path names} {
    return [measure::named_values [need $path] $names]
}

# A figure read off again must match the printed one within tolerance
proc agree {what found printed tolerance} {
    if {abs($found - $printed) > $tolerance} {
        error "plots: $what is $found from the records, the bench printed $printed"
    }
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Plot writer
# ----------------------------------------------------------------------------
# Each plot is one gnuplot script in the work folder. exec fails on any
# line that gnuplot writes to stderr, so a warning stops the script as well.
# The images go to doc only once every plot has been drawn.
proc plot {png body {map {}}} {
    global work name colours written
    set path [file join $work $png]
    set text "set terminal pngcairo size 800,450 font \"Sans,10\"\nset output \"$path\"\nset grid\n"
    set tokens [list @RUN@ $name @WORK@ $work]
    dict for {corner colour} $colours {
        lappend tokens @[string toupper $corner]@ $colour
    }
    append text [string map [concat $map $tokens] $body]
    set script [file join $work [file rootname $png].gp]
    set channel [open $script w]
    puts $channel $text
    close $channel
    exec gnuplot $script
    if {![file exists $path] || [file size $path] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    if {[file size $path] >= 100000} {
        error "plots: $png takes [file size $path] bytes, more than 100 kB"
    }
    lappend written [list $png [file size $path]]
}

# ----------------------------------------------------------------------------
# Timeline of the system bench
# ----------------------------------------------------------------------------
# DONE at the 112th rising edge after release, the stream from two clocks
# before it, the level the mean of 128 clocks from 20 us after DONE. The 7/8
# run holds 1/8 until 12 us after DONE and then steps. The sweep below
# checks these against the model levels that the bench printed.
set period       $bench::period
set first_rise   $bench::first_rise
set done_time    [bench::edge $bench::release 112]
set clock_on     [expr {$done_time - 2 * $period}]
set window_start [expr {$done_time + 20e-6}]
set window_stop  [expr {$window_start + 128 * $period}]
set stop_time    [expr {$window_stop + 0.1e-6}]
set step_time    [expr {$done_time + 12e-6 + $period / 2}]
set step_window  [expr {$step_time - $period / 2 + 20e-6}]

# ----------------------------------------------------------------------------
# DC level against density
# ----------------------------------------------------------------------------
set record_vvp [need [file join $root build model model_record.vvp]]
set model_cpu 0.0
set system_names {dc_level_v dc_error_pct model_level_v trim_code model_trim_code}
foreach corner $corners {
    set rows {}
    foreach density {1 4 7} {
        set values [figures [spec system ${corner}_density_$density command.log] $system_names]
        dict set system $corner $density $values
        set ideal [expr {(2.0 * $density / 8 - 1) * 0.8}]
        set level_error [expr {([dict get $values dc_level_v] - $ideal) / 1.6 * 100}]
        agree "the $corner level error at $density/8" [expr {abs($level_error)}] [dict get $values dc_error_pct] 1e-4
        lappend rows [list [expr {$density / 8.0}] $level_error]
    }
    write_rows [file join $work dc_transistors_$corner.txt] $rows

    # one parameter file a corner, the same in all three runs
    set params [spec system ${corner}_density_4 model params.txt]
    foreach density {1 7} {
        set other [spec system ${corner}_density_$density model params.txt]
        if {[join [measure::read_lines $other] \n] ne [join [measure::read_lines $params] \n]} {
            error "plots: the $corner system runs hold different model parameters"
        }
    }

    # The stream's accumulator counts in eighths, so k/32 is k/4 eighths,
    # which binary floating point adds without rounding
    set rows {}
    for {set k 1} {$k < 32} {incr k} {
        set stem [file join $work sweep_${corner}_$k]
        set levels [list [expr {$k / 4.0}] $clock_on]
        bench::write_stream $stem.stream [bench::stream_bits $levels $first_rise $period $stop_time]
        lassign [bench::run_model $record_vvp $stem.log \
            [list params=$params stream=$stem.stream out=$stem.record nonoise]] text cpu
        set model_cpu [expr {$model_cpu + $cpu}]
        set record [bench::read_model_record $stem.record]
        set level [bench::model_window_mean $record $window_start $window_stop]
        if {$k % 4 == 0 && $k / 4 in {1 4}} {
            set values [dict get $system $corner [expr {$k / 4}]]
            set printed [dict get $values model_level_v]
            agree "the model level at $corner and $k/32" $level $printed [expr {1e-5 * abs($printed) + 1e-9}]
            agree "the model code at $corner and $k/32" [lindex [dict get $record code] end] \
                [dict get $values model_trim_code] 0
        }
        dict set sweep $corner $k $level
        set ideal [expr {(2.0 * $k / 32 - 1) * 0.8}]
        lappend rows [list [expr {$k / 32.0}] [expr {($level - $ideal) / 1.6 * 100}]]
    }
    write_rows [file join $work dc_model_$corner.txt] $rows
}

plot dc_density.png {
set title "DC level error against stream density, @RUN@\nmodel lines on block parameters without noise, transistor points with the array extracted"
set xlabel "stream density"
set ylabel "level error (% of full scale)"
set xrange [0:1]
set xtics ("0" 0, "1/8" 0.125, "1/4" 0.25, "3/8" 0.375, "1/2" 0.5, "5/8" 0.625, "3/4" 0.75, "7/8" 0.875, "1" 1)
set key bottom left
set label "the limit, 1% of full scale either way, lies off this scale" at graph 0.98, graph 0.94 right
plot "@WORK@/dc_model_tt.txt" with lines lw 2 lc rgb "@TT@" title "model, tt", \
     "@WORK@/dc_model_slow_cold.txt" with lines lw 2 lc rgb "@SLOW_COLD@" title "model, slow\\_cold", \
     "@WORK@/dc_model_fast_hot.txt" with lines lw 2 lc rgb "@FAST_HOT@" title "model, fast\\_hot", \
     "@WORK@/dc_transistors_tt.txt" with points pt 7 ps 1.5 lc rgb "@TT@" title "transistors, tt", \
     "@WORK@/dc_transistors_slow_cold.txt" with points pt 5 ps 1.5 lc rgb "@SLOW_COLD@" title "transistors, slow\\_cold", \
     "@WORK@/dc_transistors_fast_hot.txt" with points pt 9 ps 1.8 lc rgb "@FAST_HOT@" title "transistors, fast\\_hot"
}

# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------
# The model's density file holds V^2/Hz, the .noise output V/rtHz
set map {}
foreach corner $corners {
    set printed [figures [spec noise $corner command.log] {fs_uvrms mid_uvrms}]
    foreach variant {fs mid} {
        set path [spec noise $corner noise_$variant.txt]
        set table [measure::read_table $path]
        set rms [expr {1e6 * [measure::integrate_noise [measure::column $table frequency] \
            [measure::column $table onoise_spectrum] 10 50e3]}]
        agree "the $variant noise at $corner" $rms [dict get $printed ${variant}_uvrms] 1e-3
        lappend map @[string toupper ${variant}_$corner]@ $path @[string toupper ${variant}_rms_$corner]@ [format %.1f $rms]
    }
    set model [figures [spec model $corner command.log] {model_noise_uvrms tilt_mdeg h2_dbc h3_dbc cal_worst_pct cal_mean_pct}]
    dict set model_figures $corner $model
    lassign [measure::read_columns [spec model $corner density.txt] 2] density_f density_s
    dict set densities $corner [list $density_f $density_s]
    set grid [spectrum::log_grid 10 50e3 40000]
    set output [spectrum::interpolate $density_f $density_s $grid]
    set rms [expr {1e6 * sqrt([spectrum::integrate_density $grid $output])}]
    agree "the model's output noise at $corner" $rms [dict get $model model_noise_uvrms] 1e-3
    lappend map @MODEL_$corner@ [spec model $corner density.txt] @MODEL_RMS_$corner@ [format %.1f $rms]
}

set noise_axes {
set xlabel "frequency (Hz)"
set ylabel "density (nV/rtHz)"
set logscale xy
set xrange [1:1e5]
set format x "10^{%T}"
set arrow from 10, graph 0 to 10, graph 1 nohead dt 2
set arrow from 50000, graph 0 to 50000, graph 1 nohead dt 2
set label "10 Hz to 50 kHz" at 30, graph 0.06
}

plot noise_corners.png [string cat $noise_axes {
set title "Output noise density, static .noise estimate, generator array extracted, @RUN@\nsolid: full scale, dashed: midscale, dotted: model at full scale"
set key top right spacing 1.1
plot "@FS_TT@" using 1:($2*1e9) every ::1 with lines lw 2 lc rgb "@TT@" title "tt, @FS_RMS_TT@ and @MID_RMS_TT@ uV rms", \
     "@FS_SLOW_COLD@" using 1:($2*1e9) every ::1 with lines lw 2 lc rgb "@SLOW_COLD@" title "slow\\_cold, @FS_RMS_SLOW_COLD@ and @MID_RMS_SLOW_COLD@ uV rms", \
     "@FS_FAST_HOT@" using 1:($2*1e9) every ::1 with lines lw 2 lc rgb "@FAST_HOT@" title "fast\\_hot, @FS_RMS_FAST_HOT@ and @MID_RMS_FAST_HOT@ uV rms", \
     "@MID_TT@" using 1:($2*1e9) every ::1 with lines lw 2 dt 2 lc rgb "@TT@" notitle, \
     "@MID_SLOW_COLD@" using 1:($2*1e9) every ::1 with lines lw 2 dt 2 lc rgb "@SLOW_COLD@" notitle, \
     "@MID_FAST_HOT@" using 1:($2*1e9) every ::1 with lines lw 2 dt 2 lc rgb "@FAST_HOT@" notitle, \
     "@MODEL_tt@" using 1:(sqrt($2)*1e9) with lines lw 2 dt 3 lc rgb "@TT@" title "model at tt, @MODEL_RMS_tt@ uV rms"
}] $map

# ----------------------------------------------------------------------------
# Step from 1/8 to 7/8
# ----------------------------------------------------------------------------
set step_path [spec system tt_density_7 record.txt]
set record [measure::read_table $step_path]
set times  [measure::column $record time]
set vdiff  [measure::column $record vdiff]
set values [dict get $system tt 7]
set before [measure::window_mean $times $vdiff [expr {$step_time - 8 * $period}] $step_time]
set final  [measure::window_mean $times $vdiff $step_window [expr {$step_window + 128 * $period}]]
agree "the 7/8 level at tt" $final [dict get $values dc_level_v] 1e-6
set span   [expr {int(round(($step_window + 128 * $period - $step_time) / $period)) - 1}]
set settle [measure::settle_time $times $vdiff $step_time $before $final $period $span 0.01]
agree "the settling time at tt" [expr {1e6 * $settle}] \
    [dict get [figures [spec system tt_density_7 command.log] settle_us] settle_us] 1e-6
set means [measure::clock_means $times $vdiff $step_time $period $span]
set rows {}
set index 0
foreach mean $means {
    lappend rows [list [expr {($index + 0.5) * $period * 1e6}] $mean]
    incr index
}
write_rows [file join $work step_means.txt] $rows
set band [expr {0.01 * abs($final - $before)}]

plot step_tt.png {
set multiplot title "Whole circuit at tt, generator array extracted, @RUN@"
set origin 0, 0
set size 0.52, 0.94
set title "start-up search, 1/8 and the step to 7/8"
set xlabel "time (us)"
set ylabel "OUTP - OUTN (V)"
set xrange [0:*]
set key off
set object 1 rect from @STEP_US@, graph 0 to @STEP_US@ + 40, graph 1 behind fc rgb "#e8e8e8" fs solid noborder
plot "@STEP@" using ($1*1e6):2 every ::1 with lines lw 1 lc rgb "#7b2ca0"
unset object 1
set origin 0.52, 0
set size 0.48, 0.94
set title "the step, clock means and the 1% band"
set xlabel "time after the step (us)"
set ylabel "OUTP - OUTN (V)"
set xrange [-2:40]
set yrange [@FINAL@ - 8 * @BAND@ : @FINAL@ + 4 * @BAND@]
set key top left
set arrow 1 from @SETTLE_US@, graph 0 to @SETTLE_US@, graph 1 nohead dt 2 lc rgb "#000000"
set label 1 "within the band\nfrom @SETTLE_US@ us on" at @SETTLE_US@ + 1, graph 0.3
plot "@STEP@" using (($1 - @STEP_S@)*1e6):2 every ::1 with lines lw 1 lc rgb "#c9a8dc" title "record", \
     "@WORK@/step_means.txt" with steps lw 2 lc rgb "#7b2ca0" title "clock means", \
     @FINAL@ + @BAND@ with lines dt 2 lc rgb "#d0402a" title "1% band", \
     @FINAL@ - @BAND@ with lines dt 2 lc rgb "#d0402a" notitle
unset multiplot
} [list @STEP@ $step_path @STEP_S@ $step_time @STEP_US@ [expr {$step_time * 1e6}] \
    @FINAL@ $final @BAND@ $band @SETTLE_US@ [format %.1f [expr {$settle * 1e6}]]]

# ----------------------------------------------------------------------------
# Calibration draws
# ----------------------------------------------------------------------------
# One line a draw: index, final code, imbalance at the middle code and after
# the search, in percent of the worse bench's P current
set bin 0.05
set bins 66
set map {}
set highest 0
foreach corner $corners {
    set path [spec model $corner draws.log]
    set pre {}
    set post {}
    foreach line [measure::read_lines $path] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 4 && [string is integer -strict [lindex $values 0]]} {
            foreach value [lrange $values 1 end] {
                if {![string is double -strict $value]} {
                    error "plots: $path line '$line' holds '$value', not a number"
                }
            }
            lappend pre [lindex $values 2]
            lappend post [lindex $values 3]
        }
    }
    if {[llength $post] != 1000} {
        error "plots: $path holds [llength $post] draws, 1000 expected"
    }
    set worst [tcl::mathfunc::max {*}$post]
    set mean  [expr {[tcl::mathop::+ {*}$post] / 1000.0}]
    set model [dict get $model_figures $corner]
    agree "the worst draw at $corner" $worst [dict get $model cal_worst_pct] 1e-6
    agree "the mean draw at $corner" $mean [dict get $model cal_mean_pct] 1e-5
    set counts [dict create pre [lrepeat $bins 0] post [lrepeat $bins 0]]
    foreach series {pre post} {
        foreach value [set $series] {
            set index [expr {int(floor($value / $bin))}]
            if {$index < 0 || $index >= $bins} {
                error "plots: draw imbalance $value% at $corner lies outside the histogram"
            }
            dict set counts $series [lreplace [dict get $counts $series] $index $index \
                [expr {[lindex [dict get $counts $series] $index] + 1}]]
        }
    }
    set rows {}
    for {set index 0} {$index < $bins} {incr index} {
        lappend rows [list [expr {$index * $bin}] [lindex [dict get $counts post] $index] \
            [lindex [dict get $counts pre] $index]]
    }
    lappend rows [list [expr {$bins * $bin}] 0 0]
    write_rows [file join $work draws_$corner.txt] $rows
    lappend map @WORST_$corner@ [format %.2f $worst] @MEAN_$corner@ [format %.2f $mean] \
        @PRE_WORST_$corner@ [format %.2f [tcl::mathfunc::max {*}$pre]] \
        @PRE_MEAN_$corner@ [format %.2f [expr {[tcl::mathop::+ {*}$pre] / 1000.0}]]
    set highest [expr {max($highest, [tcl::mathfunc::max {*}[dict get $counts pre] {*}[dict get $counts post]])}]
}

plot calibration_draws.png {
set title "Model: P/N imbalance of the worse bench, 1,000 seeded mismatch draws a corner, @RUN@\nsolid: after the start-up search; thin dashed: at the middle code 16, before any trim"
set xlabel "imbalance (% of bench current), bins of 0.05%"
set ylabel "draws a bin"
set xrange [0:3.3]
set yrange [0:@HIGHEST@]
set key at 2.9, graph 0.95 right
set arrow from 3, graph 0 to 3, graph 1 nohead lw 2 lc rgb "#000000"
set label "limit 3%" at 3.03, graph 0.5
plot "@WORK@/draws_tt.txt" using 1:2 with steps lw 2 lc rgb "@TT@" title "tt: worst @WORST_tt@%, mean @MEAN_tt@% (middle code @PRE_WORST_tt@%, @PRE_MEAN_tt@%)", \
     "@WORK@/draws_slow_cold.txt" using 1:2 with steps lw 2 lc rgb "@SLOW_COLD@" title "slow\\_cold: worst @WORST_slow_cold@%, mean @MEAN_slow_cold@% (middle code @PRE_WORST_slow_cold@%, @PRE_MEAN_slow_cold@%)", \
     "@WORK@/draws_fast_hot.txt" using 1:2 with steps lw 2 lc rgb "@FAST_HOT@" title "fast\\_hot: worst @WORST_fast_hot@%, mean @MEAN_fast_hot@% (middle code @PRE_WORST_fast_hot@%, @PRE_MEAN_fast_hot@%)", \
     "@WORK@/draws_tt.txt" using 1:3 with steps lw 1 dt 2 lc rgb "@TT@" notitle, \
     "@WORK@/draws_slow_cold.txt" using 1:3 with steps lw 1 dt 2 lc rgb "@SLOW_COLD@" notitle, \
     "@WORK@/draws_fast_hot.txt" using 1:3 with steps lw 1 dt 2 lc rgb "@FAST_HOT@" notitle
} [concat $map [list @HIGHEST@ [expr {int(ceil($highest * 1.12 / 10.0)) * 10}]]]

# ----------------------------------------------------------------------------
# Second harmonic of the 1 kHz sine
# ----------------------------------------------------------------------------
# The model bench's record: the sine from 12 us after DONE, 65,536 clocks
# from 64 clocks later, means of 32 clocks at 62.5 kHz
set sine_first [expr {int(round(($done_time + 12e-6 - $first_rise) / $period)) + 64}]
set means [bench::model_clock_means [spec model tt sine.txt] $sine_first 65536]
set samples {}
for {set i 0} {$i < 65536} {incr i 32} {
    lappend samples [expr {[tcl::mathop::+ {*}[lrange $means $i [expr {$i + 31}]]] / 32.0}]
}
set rate 62500.0
set model [dict get $model_figures tt]
set levels {}
foreach order {2 3} {
    set level [spectrum::harmonic_dbc $samples $rate 1000 $order]
    agree "H$order at tt" $level [dict get $model h${order}_dbc] 1e-3
    lappend levels $level
}
# Bins against the fundamental's power, summed over seven bins as
# harmonic_dbc sums a tone
proc relative_bins {samples rate path} {
    set power [spectrum::power $samples]
    set resolution [expr {$rate / [llength $samples]}]
    set centre [expr {int(round(1000 / $resolution))}]
    set fundamental [tcl::mathop::+ {*}[lrange $power [expr {$centre - 3}] [expr {$centre + 3}]]]
    set rows {}
    for {set index 1} {$index < [llength $power]} {incr index} {
        lappend rows [list [expr {$index * $resolution}] \
            [expr {10 * log10(max([lindex $power $index], 1e-300) / $fundamental)}]]
    }
    write_rows $path $rows
}
relative_bins $samples $rate [file join $work sine_tt.txt]

# A pure sine of the same frequency and amplitude through the same transform.
# It does not fall on a bin, so the window's skirt sets a floor under H2.
set pi [expr {acos(-1)}]
set sine_start [expr {$done_time + 12e-6}]
set pure {}
for {set i 0} {$i < [llength $samples]} {incr i} {
    set t [expr {$first_rise + ($sine_first + 32 * $i + 16) * $period}]
    lappend pure [expr {0.4 * sin(2 * $pi * 1000 * ($t - $sine_start))}]
}
relative_bins $pure $rate [file join $work sine_pure.txt]
set floor [spectrum::harmonic_dbc $pure $rate 1000 2]
set corner_h2 [join [lmap corner {slow_cold fast_hot} {
    format "%s %.1f dBc" [string map {_ \\\\_} $corner] [dict get $model_figures $corner h2_dbc]}] ", "]

plot h2_tt.png {
set title "Model at tt with its noise: 1 kHz sine at half scale, 2,048 means of 32 clocks, Hann window, @RUN@\ngrey: a pure sine of the same frequency through the same transform"
set xlabel "frequency (Hz)"
set ylabel "bin power against the fundamental (dB)"
set xrange [0:4000]
set yrange [-150:10]
set key off
set label 1 sprintf("H2 %.1f dBc\n(pure sine %.1f dBc)", @H2@, @FLOOR@) at 2000, @H2@ + 22 center
set label 2 sprintf("H3 %.1f dBc", @H3@) at 3000, @H3@ + 14 center
set label 3 "H2 at the other corners: @CORNER_H2@" at graph 0.02, graph 0.05
plot "@WORK@/sine_pure.txt" with lines lw 1.5 lc rgb "#a0a0a0", \
     "@WORK@/sine_tt.txt" with lines lw 1.5 lc rgb "#7b2ca0", \
     "-" with points pt 6 ps 2 lw 2 lc rgb "#d0402a"
2000 @H2@
3000 @H3@
e
} [list @H2@ [lindex $levels 0] @H3@ [lindex $levels 1] @FLOOR@ $floor @CORNER_H2@ $corner_h2]

# ----------------------------------------------------------------------------
# Tilt noise through the mirror
# ----------------------------------------------------------------------------
# The model bench's mirror: 700 Hz, Q of 100, 13 degrees for 0.8 V, on the
# full-scale output density from 10 Hz to 50 kHz
set grid [spectrum::log_grid 10 50e3 40000]
set map {}
foreach corner $corners {
    lassign [dict get $densities $corner] density_f density_s
    set tilt {}
    foreach f $grid value [spectrum::interpolate $density_f $density_s $grid] {
        lappend tilt [expr {$value * [spectrum::mirror_gain $f 700 100] * (13.0 / 0.8) ** 2}]
    }
    set rms [expr {1e3 * sqrt([spectrum::integrate_density $grid $tilt])}]
    agree "the tilt noise at $corner" $rms [dict get $model_figures $corner tilt_mdeg] 1e-4
    set rows {}
    set sum 0.0
    set last_f [lindex $grid 0]
    set last_s [lindex $tilt 0]
    foreach f $grid value $tilt {
        set sum [expr {$sum + 0.5 * ($value + $last_s) * ($f - $last_f)}]
        lappend rows [list $f [expr {1e3 * sqrt($value)}] [expr {1e3 * sqrt($sum)}]]
        set last_f $f
        set last_s $value
    }
    write_rows [file join $work tilt_$corner.txt] $rows
    lappend map @TILT_$corner@ [format %.2f $rms]
}

plot tilt_noise.png {
set title "Model: tilt-angle noise through a 700 Hz, Q = 100 mirror of 13 degrees for 0.8 V, full scale, @RUN@\nsolid: density; dashed: rms from 10 Hz up to the frequency, at tt (right axis)"
set xlabel "frequency (Hz)"
set ylabel "tilt density (mdeg/rtHz)"
set y2label "tilt rms from 10 Hz (mdeg)"
set logscale x
set logscale y
set xrange [10:50000]
set y2range [0:3]
set ytics nomirror
set y2tics 0.5
set format y "10^{%T}"
set key at graph 0.45, graph 0.6 right
plot "@WORK@/tilt_tt.txt" using 1:2 with lines lw 2 lc rgb "@TT@" title "tt, @TILT_tt@ mdeg rms", \
     "@WORK@/tilt_slow_cold.txt" using 1:2 with lines lw 1.5 lc rgb "@SLOW_COLD@" title "slow\\_cold, @TILT_slow_cold@ mdeg rms", \
     "@WORK@/tilt_fast_hot.txt" using 1:2 with lines lw 1.5 lc rgb "@FAST_HOT@" title "fast\\_hot, @TILT_fast_hot@ mdeg rms", \
     "@WORK@/tilt_tt.txt" using 1:3 axes x1y2 with lines lw 2 dt 2 lc rgb "@TT@" title "rms at tt"
} $map

# ----------------------------------------------------------------------------
# Imbalance held across temperature
# ----------------------------------------------------------------------------
set rows {}
set tics {}
set index 0
foreach corner $corners {
    set values [figures [spec calib_hold $corner command.log] {residue_pct hold_cold_pct hold_hot_pct trim_code}]
    set temperatures [bench::analysis_temperatures [join [measure::read_lines [spec calib_hold $corner search.log]] \n]]
    if {[llength $temperatures] != 1} {
        error "plots: the $corner search ran [llength $temperatures] analyses, one expected"
    }
    lappend tics [format {"%s\nsearch at %.0f C, code %s" %d} [string map {_ \\\\_} $corner] \
        [lindex $temperatures 0] [dict get $values trim_code] $index]
    lappend rows [list $index [dict get $values residue_pct] [dict get $values hold_cold_pct] [dict get $values hold_hot_pct]]
    incr index
}
write_rows [file join $work hold.txt] $rows

plot calib_hold.png {
set title "P/N imbalance of the worse bench after the start-up search, its code held at 0 C and 85 C\ntransistors, generator array extracted, @RUN@"
set ylabel "imbalance (% of bench current)"
set xrange [-0.6:2.6]
set yrange [0:3.4]
set style fill solid 0.85 noborder
set key at graph 0.98, graph 0.8 right
set xtics (@TICS@) scale 0
set bmargin 4
set grid noxtics
set arrow from graph 0, first 3 to graph 1, first 3 nohead lw 2 lc rgb "#000000"
set label "limit 3%" at graph 0.98, first 3.1 right
plot "@WORK@/hold.txt" using ($1 - 0.27):2:(0.25) with boxes lc rgb "#7b2ca0" title "at the search's temperature", \
     "" using 1:3:(0.25) with boxes lc rgb "@SLOW_COLD@" title "held at 0 C", \
     "" using ($1 + 0.27):4:(0.25) with boxes lc rgb "@FAST_HOT@" title "held at 85 C", \
     "" using ($1 - 0.27):($2 + 0.08):(sprintf("%.2f", $2)) with labels notitle, \
     "" using 1:($3 + 0.08):(sprintf("%.2f", $3)) with labels notitle, \
     "" using ($1 + 0.27):($4 + 0.08):(sprintf("%.2f", $4)) with labels notitle
} [list @TICS@ [join $tics ", "]]

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
foreach corner $corners {
    puts [format "plots: %s model at 7/8 from a plain start %.6f V, after the step %.6f V" $corner \
        [dict get $sweep $corner 28] [dict get $system $corner 7 model_level_v]]
}
puts [format "plots: the density sweep took %.1f s of model CPU" $model_cpu]
foreach entry $written {
    lassign $entry png size
    file copy -force [file join $work $png] [file join $doc $png]
    puts [format "plots: doc/%s written, %d bytes" $png $size]
}
puts "plots: from $run, named '$name'"
