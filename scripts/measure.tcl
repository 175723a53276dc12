# ----------------------------------------------------------------------------
# measure.tcl  waveform measurements of the esstilt benches
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval measure {
    namespace export read_table column window_mean clock_means settle_time \
        crossings gaps integrate_noise window_min last_outside check_levels \
        startup_levels
}

# ----------------------------------------------------------------------------
# Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames
# ----------------------------------------------------------------------------
proc measure::read_table {path} {
    set lines [read_lines $path]
    if {[llength $lines] < 3} {
        error "measure: table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [number_columns $path [lrange $lines 1 end] [llength $names] 2]
    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "measure: table has no column $name"
    }
    return [dict get $table $key]
}

# ----------------------------------------------------------------------------
# Time-weighted means
# ----------------------------------------------------------------------------
# Trapezoidal over the simulator's own time points, with the ends of the
# window interpolated, since transient steps are not evenly spaced.
proc measure::window_mean {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: window needs two equal columns of at least two points"
    }
    if {$stop <= $start} {
        error "measure: window stop $stop is not after its start $start"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop lies outside the record\
            [lindex $times 0] to [lindex $times end]"
    }
    set area 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        if {$t1 < $t0} {
            error "measure: time runs backwards at point $index"
        }
        set y0 [lindex $values [expr {$index - 1}]]
        set y1 [lindex $values $index]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$area / ($stop - $start)}]
}

proc measure::clock_means {times values start period count} {
    set means {}
    for {set index 0} {$index < $count} {incr index} {
        set t0 [expr {$start + $index * $period}]
        lappend means [window_mean $times $values $t0 [expr {$t0 + $period}]]
    }
    return $means
}

# Smallest value inside a window, over several columns of one record
proc measure::window_min {times columns start stop} {
    set low ""
    foreach values $columns {
        if {[llength $values] != [llength $times]} {
            error "measure: column of [llength $values] points against [llength $times] times"
        }
        foreach t $times value $values {
            if {$t >= $start && $t <= $stop && ($low eq "" || $value < $low)} {
                set low $value
            }
        }
    }
    if {$low eq ""} {
        error "measure: no point between $start and $stop"
    }
    return $low
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# Clock-period means from the step on, against a band of a share of the step
# around the final level. Returns the time from the step to the end of the
# last period outside the band.
proc measure::settle_time {times values step_time initial final period count share} {
    set band [expr {abs($share * ($final - $initial))}]
    if {$band <= 0.0} {
        error "measure: settling step has no size"
    }
    set means [clock_means $times $values $step_time $period $count]
    set last -1
    set index 0
    foreach mean $means {
        if {abs($mean - $final) > $band} {
            set last $index
        }
        incr index
    }
    return [expr {($last + 1) * $period}]
}

# Time of the last point that lies more than band away from final, with the
# band's edge interpolated. Returns the record's start when no point does.
proc measure::last_outside {times values final band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: settling needs two equal columns of at least two points"
    }
    if {$band <= 0.0} {
        error "measure: settling band must be positive, not $band"
    }
    set result [lindex $times 0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set e0 [expr {abs([lindex $values [expr {$index - 1}]] - $final) - $band}]
        set e1 [expr {abs([lindex $values $index] - $final) - $band}]
        if {$e0 > 0 && $e1 <= 0} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            set result [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
        } elseif {$e1 > 0} {
            set result [lindex $times $index]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Final levels
# ----------------------------------------------------------------------------
# Each check is a name, a value, its target and the band either side. A value
# that is missing or not a number fails like one outside its band, and one
# error names every miss.
proc measure::check_levels {checks} {
    set misses {}
    foreach check $checks {
        if {[llength $check] != 4} {
            error "measure: level check '$check' is not a name, value, target and band"
        }
        lassign $check name value target band
        if {![string is double -strict $target] || ![string is double -strict $band] || !($band > 0)} {
            error "measure: level $name has target '$target' and band '$band'"
        }
        if {![string is double -strict $value] || $value != $value} {
            lappend misses "$name is '$value', not a number"
        } elseif {abs($value - $target) > $band} {
            lappend misses [format "%s is %.6g, more than %.6g from %.6g" $name $value $band $target]
        }
    }
    if {[llength $misses]} {
        error "measure: [join $misses {, }]"
    }
}

# Start-up ends with the output common mode at half the supply and the output
# difference at zero, each within 16 mV (1% of full scale), and V(RREF)
# within 1% of V_REF.
proc measure::startup_levels {vdd vcm vdiff vrref vref} {
    if {![string is double -strict $vdd] || ![string is double -strict $vref]} {
        error "measure: start-up levels need the supply and V_REF, not '$vdd' and '$vref'"
    }
    check_levels [list \
        [list "output common mode" $vcm [expr {$vdd / 2}] 0.016] \
        [list "output difference" $vdiff 0.0 0.016] \
        [list "V(RREF)" $vrref $vref [expr {0.01 * $vref}]]]
}

# ----------------------------------------------------------------------------
# Crossings and gaps
# ----------------------------------------------------------------------------
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: crossing direction must be rise or fall, not $direction"
    }
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set y0 [expr {[lindex $values [expr {$index - 1}]] - $level}]
        set y1 [expr {[lindex $values $index] - $level}]
        if {($direction eq "rise" && $y0 < 0 && $y1 >= 0) ||
            ($direction eq "fall" && $y0 > 0 && $y1 <= 0)} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * $y0 / ($y0 - $y1)}]
        }
    }
    return $found
}

# Each group is a list of {times values level on_direction} for switches of
# one side of a transition. Each turn-on of the second group is paired with
# the nearest turn-off of the first within reach either side, and the gap is
# the time between them. A negative gap is an overlap. A turn-on with no
# turn-off within reach, as at the release of calibration, is no transition.
proc measure::gaps {from_group to_group start reach} {
    return [lmap pair [gap_pairs $from_group $to_group $start $reach] {
        lassign $pair off on
        expr {$on - $off}
    }]
}

# As measure::gaps, but each gap as its pair of times {turn-off turn-on}
proc measure::gap_pairs {from_group to_group start reach} {
    set offs {}
    foreach signal $from_group {
        lassign $signal times values level on
        set off [expr {$on eq "rise" ? "fall" : "rise"}]
        lappend offs {*}[crossings $times $values $level $off]
    }
    set ons {}
    foreach signal $to_group {
        lassign $signal times values level on
        lappend ons {*}[crossings $times $values $level $on]
    }
    set offs [lsort -real [lmap t $offs {expr {$t >= $start ? $t : [continue]}}]]
    set ons [lsort -real [lmap t $ons {expr {$t >= $start ? $t : [continue]}}]]
    set result {}
    foreach on $ons {
        set nearest ""
        foreach off $offs {
            if {abs($on - $off) <= $reach && ($nearest eq "" || abs($on - $off) < abs($on - $nearest))} {
                set nearest $off
            }
        }
        if {$nearest ne ""} {
            lappend result [list $nearest $on]
        }
    }
    if {[llength $result] == 0} {
        error "measure: no switch transition found after $start"
    }
    return $result
}

# Length of the time step of a record that holds the time t, the step from
# t0 to t1 with t0 < t <= t1
proc measure::step_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 1 || $t <= [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {[lindex $times $high] - [lindex $times $low]}]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# density in V per root hertz; trapezoid of the power density in frequency
proc measure::integrate_noise {frequencies density low high} {
    if {[llength $frequencies] != [llength $density] || [llength $frequencies] < 2} {
        error "measure: noise needs two equal columns of at least two points"
    }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "measure: noise band $low to $high Hz lies outside the record\
            [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }
    set power [lmap value $density {expr {$value * $value}}]
    return [expr {sqrt([window_mean $frequencies $power $low $high] * ($high - $low))}]
}

# ----------------------------------------------------------------------------
# Plain tables
# ----------------------------------------------------------------------------
# Whitespace columns of numbers with no header, exactly count a line
proc measure::read_columns {path count} {
    set lines [read_lines $path]
    if {[llength $lines] < 2} {
        error "measure: table $path has fewer than two rows"
    }
    return [number_columns $path $lines $count 1]
}

proc measure::read_lines {path} {
    if {![file exists $path]} {
        error "measure: no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Figures printed as 'name = value', each one a number, as a dict
proc measure::named_values {path names} {
    set text [join [read_lines $path] \n]
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "measure: $path gives no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Columns of lines that each hold width numbers, the first of them line
# first of the file
proc measure::number_columns {path lines width first} {
    set columns [lrepeat $width {}]
    set row [expr {$first - 1}]
    foreach line $lines {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "measure: $path line $row has [llength $values] values, expected $width"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "measure: $path line $row holds '$value', not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    return $columns
}
