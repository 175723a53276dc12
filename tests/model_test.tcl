# ----------------------------------------------------------------------------
# model_test.tcl  Icarus runs of the real-number model
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]

set dir [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_model_test_[pid]]
file delete -force $dir
file mkdir $dir

set record [file join $root build model model_record.vvp]
set draws  [file join $root build model model_draws.vvp]
set params [file join $root tests cases model_params.txt]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc parameter {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "no parameter $name"
}

# Parameter file with the named values replaced, the N units scaled by scale,
# and every pair's delay replaced where changes holds a delay
proc variant {name scale changes} {
    global dir params
    set lines {}
    foreach line [read_lines $params] {
        set key [lindex $line 0]
        if {[string match {in_[12]_*} $key]} {
            set line "$key [expr {[lindex $line 1] * $scale}]"
        } elseif {[string match {delay_[12]_*} $key] && [dict exists $changes delay]} {
            set line "$key [dict get $changes delay]"
        } elseif {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend lines $line
    }
    set path [file join $dir $name.txt]
    write_lines $path $lines
    return $path
}

# Evenly spread stream of a density in eighths
proc stream {name eighths clocks} {
    global dir
    set bits {}
    set accumulator 0
    for {set k 0} {$k < $clocks} {incr k} {
        incr accumulator $eighths
        if {$accumulator >= 8} {
            incr accumulator -8
            lappend bits 1
        } else {
            lappend bits 0
        }
    }
    set path [file join $dir $name.txt]
    write_lines $path $bits
    return $path
}

proc run_record {parameters stream_path args} {
    global dir record
    set out [file join $dir record_[incr ::runs].txt]
    exec vvp -n $record +params=$parameters +stream=$stream_path +out=$out {*}$args 2>@1
    set rows [read_lines $out]
    if {[llength $rows] != [llength [read_lines $stream_path]]} {
        error "the record has [llength $rows] rows for [llength [read_lines $stream_path]] bits"
    }
    return $rows
}

proc column_mean {rows first column} {
    set sum 0.0
    set count 0
    foreach row [lrange $rows $first end] {
        set sum [expr {$sum + [lindex $row $column]}]
        incr count
    }
    return [expr {$sum / $count}]
}

proc column_variance {rows first column} {
    set mean [column_mean $rows $first $column]
    set sum 0.0
    set count 0
    foreach row [lrange $rows $first end] {
        set sum [expr {$sum + ([lindex $row $column] - $mean) ** 2}]
        incr count
    }
    return [expr {$sum / ($count - 1)}]
}

# N factor of the round trim weights at a code with its half step
proc trim_factor {code} {
    return [expr {1.0 + ($code - 16.0) * 0.005}]
}

set nominal [read_lines $params]
set rf [parameter $nominal rf]
set unit_p [parameter $nominal ip_1_0]
set unit_n [parameter $nominal in_1_0]

# ----------------------------------------------------------------------------
# DC levels, noise off
# ----------------------------------------------------------------------------
# The search settles on a nominal die too, so the expected level takes the N
# current at the code found. DONE rises near clock 172, and the level is the
# mean of the last 128 of 400 clocks.
foreach {name eighths} {dc_level_one_eighth 1 dc_level_half 4 dc_level_seven_eighths 7} {
    runner::case $name [list apply {{eighths} {
        global params rf unit_p unit_n
        set rows [run_record $params [stream density_$eighths $eighths 400] +nonoise]
        runner::true [expr {[lindex $rows end 4] == 1}] "DONE is not high at the end"
        set code [lindex $rows end 2]
        set expected [expr {(2.0 * $eighths / 8.0 - 1.0) * $rf * 32 * ($unit_p + [trim_factor $code] * $unit_n)}]
        runner::near [column_mean $rows 272 1] $expected 1e-4
    }} $eighths]
}

runner::case record_reports_clock_end_times {
    set rows [run_record $params [stream times 4 10] +nonoise]
    runner::near [lindex $rows 0 0] 750e-9 1e-12
    runner::near [lindex $rows end 0] 5250e-9 1e-12
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# N units 3% weak need a factor of 1.0309, which the truncating search finds
# as code 22 and rounds to 22.5 with TRIMH.
runner::case search_balances_weak_n {
    set rows [run_record [variant weak_n 0.97 {}] [stream search 4 200] +nonoise]
    set code [lindex $rows end 2]
    runner::near $code 22.5 0.01
    set residue [expr {abs(1.0 - 0.97 * [trim_factor $code])}]
    runner::true [expr {$residue <= 0.0025}] "residue $residue is over half a step"
}

runner::case search_lowers_code_for_strong_n {
    set rows [run_record [variant strong_n 1.03 {}] [stream search 4 200] +nonoise]
    set code [lindex $rows end 2]
    runner::true [expr {$code < 16.0}] "code $code is not below 16"
    runner::near $code 10.5 0.01
}

runner::case draws_print_one_line_a_draw {
    set lines [split [string trim [exec vvp -n $draws +params=$params +draws=5 +seed=3 2>@1]] \n]
    set rows [lsearch -all -inline -regexp $lines {^\d+ }]
    runner::true [expr {[llength $rows] == 5}] "[llength $rows] draw lines for 5 draws"
    foreach row $rows {
        runner::true [expr {[lindex $row 3] <= [lindex $row 2] + 1.0}] "search made draw [lindex $row 0] worse: $row"
    }
}

# ----------------------------------------------------------------------------
# Parameter file refusals
# ----------------------------------------------------------------------------
proc refused {name lines pattern} {
    global dir
    set path [file join $dir $name.txt]
    write_lines $path $lines
    runner::fails {run_record $path [stream refusal 4 10] +nonoise} $pattern
}

runner::case missing_parameter_fails {
    refused missing [lsearch -all -inline -not -regexp $nominal {^tau }] "parameter tau is missing"
}

runner::case repeated_parameter_fails {
    refused repeated [concat $nominal [list "rf 6250"]] "parameter rf is given twice"
}

runner::case unknown_parameter_fails {
    refused unknown [concat $nominal [list "ip_3_0 2e-06"]] "unknown parameter ip_3_0"
}

runner::case garbled_value_fails {
    refused garbled [lreplace $nominal 0 0 "ip_1_0 2e-06x"] "has no number"
}

runner::case line_without_value_fails {
    refused short [lreplace $nominal 0 0 "ip_1_0"] "is not 'name value'"
}

runner::case nominal_die_needs_no_spreads {
    set path [file join $dir params_nospreads.txt]
    write_lines $path [lsearch -all -inline -not -regexp $nominal {^sigma_}]
    run_record $path [stream nospreads 4 10] +nonoise
}

runner::case drawn_die_needs_spreads {
    set path [file join $dir params_nospreads_drawn.txt]
    write_lines $path [lsearch -all -inline -not -regexp $nominal {^sigma_}]
    runner::fails {run_record $path [stream nospreads_drawn 4 10] +nonoise +die_seed=3} "holds no mismatch spreads"
}

runner::case partial_spreads_fail {
    refused partial [lsearch -all -inline -not -regexp $nominal {^sigma_tia }] "10 of the 11 mismatch spreads"
}

runner::case quiet_record_needs_no_noise_densities {
    set path [file join $dir params_quiet.txt]
    write_lines $path [lsearch -all -inline -not -regexp $nominal {^(sigma|noise)_}]
    set rows [run_record $path [stream quiet 4 200] +nonoise]
    runner::true [expr {[lindex $rows end 4] == 1}] "DONE is not high at the end"
}

# The level at 1/8 moves by under 1 uV when every pair switches at its edge
runner::case level_without_delays {
    set path [file join $dir params_level.txt]
    write_lines $path [lsearch -all -inline -not -regexp $nominal {^(sigma|noise|delay)_}]
    set stream [stream level 1 400]
    set with [column_mean [run_record $params $stream +nonoise] 272 1]
    set without [column_mean [run_record $path $stream +nonoise] 272 1]
    runner::near $without $with 1e-6
}

runner::case partial_delays_fail {
    refused partial_delays [lsearch -all -inline -not -regexp $nominal {^delay_2_7 }] "63 of the 64 activation delays"
}

runner::case noisy_record_needs_noise_densities {
    set path [file join $dir params_quiet_noisy.txt]
    write_lines $path [lsearch -all -inline -not -regexp $nominal {^noise_}]
    runner::fails {run_record $path [stream quiet_noisy 4 10]} "holds no noise densities"
}

runner::case partial_noise_densities_fail {
    refused partial_noise [lsearch -all -inline -not -regexp $nominal {^noise_tia_corner }] "5 of the 6 noise densities"
}

runner::case draws_of_the_nominal_die_agree {
    set path [file join $dir params_nominal_draws.txt]
    write_lines $path [lsearch -all -inline -not -regexp $nominal {^(sigma|noise)_}]
    set lines [split [string trim [exec vvp -n $draws +params=$path +draws=2 +seed=3 +nominal +nonoise 2>@1]] \n]
    set rows [lsearch -all -inline -regexp $lines {^\d+ }]
    runner::true [expr {[llength $rows] == 2}] "[llength $rows] draw lines for 2 draws"
    runner::true [expr {[lrange [lindex $rows 0] 1 end] eq [lrange [lindex $rows 1] 1 end]}] "the nominal draws differ: $rows"
}

runner::case missing_parameter_file_fails {
    runner::fails {run_record [file join $dir absent.txt] [stream refusal 4 10] +nonoise} "cannot open"
}

runner::case garbled_stream_fails {
    set path [file join $dir stream_garbled.txt]
    write_lines $path {0 1 x 1}
    runner::fails {run_record $params $path +nonoise} "is not a bit"
}

# ----------------------------------------------------------------------------
# Closed form against the event form
# ----------------------------------------------------------------------------
# Unequal currents and delays from 0.5 ns to 11.5 ns, a scrambled stream, and
# the edge trace of the record. The reference steps every pair at its own
# delay and integrates the pole exactly between steps, from the model's state
# at the first edge, and must give vdiff at each edge and its mean over each
# half period within 1 uV.
proc uneven_parameters {} {
    global dir params
    set lines {}
    foreach line [read_lines $params] {
        set key [lindex $line 0]
        if {[regexp {^(ip|in|delay)_([12])_(\d+)$} $key -> kind bench pair]} {
            switch $kind {
                ip    {set value [expr {2e-6 * (1.0 + 0.004 * ((3 * $pair + $bench) % 11 - 5))}]}
                in    {set value [expr {2e-6 * (1.0 + 0.004 * ((5 * $pair + 2 * $bench) % 13 - 6))}]}
                delay {set value [expr {0.5e-9 * (1 + (7 * $pair + 5 * $bench) % 23)}]}
            }
            set line "$key $value"
        }
        lappend lines $line
    }
    set path [file join $dir uneven.txt]
    write_lines $path $lines
    return $path
}

proc scrambled_stream {name clocks} {
    global dir
    set bits {}
    set state 12345
    for {set k 0} {$k < $clocks} {incr k} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend bits [expr {($state >> 16) & 1}]
    }
    set path [file join $dir $name.txt]
    write_lines $path $bits
    return $path
}

# Pair values as they stand after a half period: P and N parts a pair
proc pair_values {bench word} {
    global unit
    set values {}
    for {set p 0} {$p < 64} {incr p} {
        if {$p / 32 + 1 != $bench} {
            lappend values 0.0 0.0
        } elseif {($word >> ($p % 32)) & 1} {
            lappend values [dict get $unit ip $p] [dict get $unit in $p]
        } else {
            lappend values [expr {-[dict get $unit ip $p]}] [expr {-[dict get $unit in $p]}]
        }
    }
    return $values
}

# One span of constant drive, integrated exactly
proc segment {drive span} {
    upvar v v integral integral tau tau
    set fall [expr {exp(-$span / $tau)}]
    set integral [expr {$integral + $drive * $span + ($v - $drive) * $tau * (1.0 - $fall)}]
    set v [expr {$drive + ($v - $drive) * $fall}]
}

runner::case closed_form_matches_event_form {
    set parameters [uneven_parameters]
    set lines [read_lines $parameters]
    set unit [dict create ip {} in {} delay {}]
    for {set p 0} {$p < 64} {incr p} {
        set name "[expr {$p / 32 + 1}]_[expr {$p % 32}]"
        dict set unit ip $p [parameter $lines ip_$name]
        dict set unit in $p [parameter $lines in_$name]
        dict set unit delay $p [parameter $lines delay_$name]
    }
    set rf [parameter $lines rf]
    set tau [parameter $lines tau]
    set offset [parameter $lines tia_offset]
    set weights {}
    foreach name {trim_w0 trim_w1 trim_w2 trim_w3 trim_w4 trim_wh} {
        lappend weights [parameter $lines $name]
    }
    set delays {}
    set cal_p 0.0
    set cal_n 0.0
    for {set p 0} {$p < 64} {incr p} {
        lappend delays [dict get $unit delay $p]
        set cal_p [expr {$cal_p + [dict get $unit ip $p]}]
        set cal_n [expr {$cal_n + [dict get $unit in $p]}]
    }
    set order [lsort -real -indices $delays]

    set trace [file join $dir trace.txt]
    run_record $parameters [scrambled_stream scrambled 260] +nonoise +trace=$trace
    set rows [read_lines $trace]
    runner::true [expr {[llength $rows] > 400}] "the trace has [llength $rows] edges"

    set v [lindex $rows 0 7]
    set values [lrepeat 128 0.0]
    set sum_p 0.0
    set sum_n 0.0
    set changes 0
    set worst_level 0.0
    set worst_mean 0.0
    for {set r 0} {$r < [llength $rows] - 1} {incr r} {
        lassign [lindex $rows $r] start level tap1 tap2 code half cal model_v model_integral
        set end [lindex $rows $r+1 0]
        set f [expr {1.0 - [lindex $weights 4] + $half * [lindex $weights 5]}]
        for {set i 0} {$i < 5} {incr i} {
            if {($code >> $i) & 1} {
                set f [expr {$f + [lindex $weights $i]}]
            }
        }
        set integral 0.0
        if {$cal} {
            set values [lrepeat 128 0.0]
            set sum_p 0.0
            set sum_n 0.0
            segment [expr {$rf * ($cal_p - $f * $cal_n) + $offset}] [expr {$end - $start}]
        } else {
            set bench [expr {$level ? 1 : 2}]
            set word [lindex [list $tap1 $tap2] $bench-1]
            if {$r >= 2 && $word ne [lindex $rows $r-2 [expr {$bench + 1}]]} {
                incr changes
            }
            set target [pair_values $bench [scan $word %x]]
            set at 0.0
            foreach p $order {
                set delay [dict get $unit delay $p]
                segment [expr {$rf * ($sum_p + $f * $sum_n) + $offset}] [expr {$delay - $at}]
                set at $delay
                foreach i [list [expr {2 * $p}] [expr {2 * $p + 1}]] sum {sum_p sum_n} {
                    set $sum [expr {[set $sum] + [lindex $target $i] - [lindex $values $i]}]
                    lset values $i [lindex $target $i]
                }
            }
            segment [expr {$rf * ($sum_p + $f * $sum_n) + $offset}] [expr {$end - $start - $at}]
        }

        set model_mean [expr {([lindex $rows $r+1 8] - $model_integral) / ($end - $start)}]
        set level_error [expr {abs($v - [lindex $rows $r+1 7])}]
        set mean_error [expr {abs($integral / ($end - $start) - $model_mean)}]
        set worst_level [expr {max($worst_level, $level_error)}]
        set worst_mean [expr {max($worst_mean, $mean_error)}]
    }
    runner::true [expr {$changes > 60}] "only $changes tap words changed outside CAL"
    runner::true [expr {$worst_level <= 1e-6}] "vdiff at an edge is $worst_level V off"
    runner::true [expr {$worst_mean <= 1e-6}] "a half-period mean is $worst_mean V off"
}

# ----------------------------------------------------------------------------
# White noise, noise on
# ----------------------------------------------------------------------------
# With a pole far shorter than a clock, the mean of vdiff over a clock of
# white input of one-sided density S has variance rf^2 S / (2 T). Each run
# keeps one source, the taps at full scale, and reads 2,000 clocks after DONE.
# The delays shrink to 1 ps, since a pair window that straddles two clocks
# splits its sample between them and lowers the variance by up to 5%.
set quiet {noise_pair_white 0 noise_bias_white 0 noise_tia_white 0
    noise_pair_corner 0 noise_bias_corner 0 noise_tia_corner 0 tau 1e-09 delay 1e-12}
foreach {name source density share} {
    white_pair_variance noise_pair_white 1e-24 32.0
    white_bias_variance noise_bias_white 1e-23 1.0
    white_tia_variance  noise_tia_white  4e-24 1.0
} {
    runner::case $name [list apply {{source density share} {
        global quiet rf
        set parameters [variant $source 1.0 [dict merge $quiet [list $source $density]]]
        set rows [run_record $parameters [stream full 8 2200] +seed=7]
        set expected [expr {$rf ** 2 * $share * $density / (2.0 * 500e-9)}]
        set variance [column_variance $rows 200 1]
        runner::near [expr {$variance / $expected}] 1.0 0.1
    }} $source $density $share]
}

file delete -force $dir
runner::finish
