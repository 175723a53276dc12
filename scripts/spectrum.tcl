# ----------------------------------------------------------------------------
# spectrum.tcl  modulator, spectra and mirror noise of the model records
# ----------------------------------------------------------------------------
package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    namespace export sigma_delta hann power harmonic_dbc welch band_mean \
        mirror_gain log_grid integrate_density interpolate
}

# ----------------------------------------------------------------------------
# Second-order sigma-delta modulator
# ----------------------------------------------------------------------------
# Input x(t) = amplitude x sin(2 pi frequency (t - start)) in full-scale
# units (-1 to 1) from start on and 0 before, one bit a clock at the rising
# edges first_rise + k x period. Two delaying integrators with feedback of
# the output, the usual Boser-Wooley loop.
proc spectrum::sigma_delta {amplitude frequency start clocks first_rise period} {
    if {$clocks < 1 || abs($amplitude) >= 1} {
        error "spectrum: a modulator needs clocks and an amplitude below full scale"
    }
    set pi [expr {acos(-1)}]
    set first 0.0
    set second 0.0
    set bits {}
    for {set k 0} {$k < $clocks} {incr k} {
        set t [expr {$first_rise + $k * $period}]
        set x [expr {$t < $start ? 0.0 : $amplitude * sin(2 * $pi * $frequency * ($t - $start))}]
        set y [expr {$second >= 0 ? 1.0 : -1.0}]
        set second [expr {$second + $first - $y}]
        set first [expr {$first + 0.5 * ($x - $y)}]
        lappend bits [expr {$y > 0 ? 1 : 0}]
    }
    return $bits
}

# ----------------------------------------------------------------------------
# Windowed spectra
# ----------------------------------------------------------------------------
proc spectrum::hann {n} {
    set pi [expr {acos(-1)}]
    set window {}
    for {set i 0} {$i < $n} {incr i} {
        lappend window [expr {0.5 - 0.5 * cos(2 * $pi * $i / $n)}]
    }
    return $window
}

proc spectrum::require_power_of_two {n} {
    if {$n < 16 || ($n & ($n - 1)) != 0} {
        error "spectrum: $n samples, a transform needs a power of two of at least 16"
    }
}

# Squared magnitudes of bins 0 to n/2 of the Hann-windowed record, mean removed
proc spectrum::power {samples} {
    set n [llength $samples]
    require_power_of_two $n
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($n)}]
    set windowed [lmap value $samples weight [hann $n] {expr {($value - $mean) * $weight}}]
    set bins [math::fourier::dft $windowed]
    set result {}
    foreach bin [lrange $bins 0 [expr {$n / 2}]] {
        lassign $bin re im
        lappend result [expr {$re * $re + $im * $im}]
    }
    return $result
}

# Level of harmonic k against the fundamental f0, in dB. The power of each
# tone is summed over its bin and the three bins either side, which hold
# the Hann window's main lobe wherever the tone falls between bins.
proc spectrum::harmonic_dbc {samples rate f0 k} {
    set n [llength $samples]
    set spectrum [power $samples]
    set resolution [expr {double($rate) / $n}]
    set tones {}
    foreach order [list 1 $k] {
        set centre [expr {int(round($order * $f0 / $resolution))}]
        if {$centre < 4 || $centre + 3 > $n / 2} {
            error "spectrum: tone at [expr {$order * $f0}] Hz lies too near the ends of the record's band"
        }
        set sum 0.0
        for {set bin [expr {$centre - 3}]} {$bin <= $centre + 3} {incr bin} {
            set sum [expr {$sum + [lindex $spectrum $bin]}]
        }
        lappend tones $sum
    }
    lassign $tones fundamental harmonic
    if {$fundamental <= 0} {
        error "spectrum: no fundamental at $f0 Hz"
    }
    if {$harmonic <= 0} {
        return -300.0
    }
    return [expr {10 * log10($harmonic / $fundamental)}]
}

# One-sided power density (units squared per hertz) by Welch's method, Hann
# segments of length segment with half overlap. Returns frequencies and
# densities of bins 1 to segment/2.
proc spectrum::welch {samples rate segment} {
    require_power_of_two $segment
    set n [llength $samples]
    if {$n < 2 * $segment} {
        error "spectrum: $n samples hold fewer than two segments of $segment"
    }
    set window [hann $segment]
    set energy 0.0
    foreach weight $window {
        set energy [expr {$energy + $weight * $weight}]
    }
    set sum [lrepeat [expr {$segment / 2}] 0.0]
    set count 0
    for {set start 0} {$start + $segment <= $n} {incr start [expr {$segment / 2}]} {
        set bins [power [lrange $samples $start [expr {$start + $segment - 1}]]]
        for {set bin 1} {$bin <= $segment / 2} {incr bin} {
            lset sum [expr {$bin - 1}] [expr {[lindex $sum [expr {$bin - 1}]] + [lindex $bins $bin]}]
        }
        incr count
    }
    set frequencies {}
    set densities {}
    for {set bin 1} {$bin <= $segment / 2} {incr bin} {
        lappend frequencies [expr {double($bin) * $rate / $segment}]
        lappend densities [expr {2.0 * [lindex $sum [expr {$bin - 1}]] / ($count * $energy * $rate)}]
    }
    return [list $frequencies $densities]
}

proc spectrum::band_mean {frequencies densities low high} {
    set sum 0.0
    set count 0
    foreach f $frequencies value $densities {
        if {$f >= $low && $f <= $high} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "spectrum: no bin between $low and $high Hz"
    }
    return [expr {$sum / $count}]
}

# ----------------------------------------------------------------------------
# Mirror and noise densities
# ----------------------------------------------------------------------------
# Squared magnitude of a second-order resonance of unity DC gain
proc spectrum::mirror_gain {f f0 q} {
    set x [expr {double($f) / $f0}]
    return [expr {1.0 / ((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]
}

# Frequencies spaced evenly in log from low to high, count of them
proc spectrum::log_grid {low high count} {
    if {$low <= 0 || $high <= $low || $count < 2} {
        error "spectrum: a log grid needs 0 < low < high and two points"
    }
    set ratio [expr {log(double($high) / $low) / ($count - 1)}]
    set grid {}
    for {set i 0} {$i < $count} {incr i} {
        lappend grid [expr {$low * exp($i * $ratio)}]
    }
    return $grid
}

# Trapezoid of a density over a grid
proc spectrum::integrate_density {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "spectrum: a density needs two equal columns of at least two points"
    }
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        s0 [lrange $densities 0 end-1] s1 [lrange $densities 1 end] {
        set sum [expr {$sum + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
    }
    return $sum
}

# Density at each frequency of grid, interpolated in log frequency and log
# density between the points of a table, which must span the grid
proc spectrum::interpolate {frequencies densities grid} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "spectrum: a density table needs two equal columns of at least two points"
    }
    foreach f $frequencies value $densities {
        if {![string is double -strict $f] || ![string is double -strict $value] || $f <= 0 || $value <= 0} {
            error "spectrum: density table holds '$f $value', not two positive numbers"
        }
    }
    set result {}
    set index 0
    set last [expr {[llength $frequencies] - 1}]
    foreach f $grid {
        if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
            error "spectrum: $f Hz lies outside the density table"
        }
        while {$index < $last - 1 && [lindex $frequencies [expr {$index + 1}]] < $f} {
            incr index
        }
        set f0 [lindex $frequencies $index]
        set f1 [lindex $frequencies [expr {$index + 1}]]
        set s0 [lindex $densities $index]
        set s1 [lindex $densities [expr {$index + 1}]]
        set share [expr {log($f / $f0) / log($f1 / $f0)}]
        lappend result [expr {exp(log($s0) + $share * (log($s1) - log($s0)))}]
    }
    return $result
}
