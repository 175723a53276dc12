# ----------------------------------------------------------------------------
# spectrum_test.tcl  known answers for the spectra and mirror noise
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]
source [file join $root tests runner.tcl]

set pi [expr {acos(-1)}]

# sine of 1 at f0 between bins, with a second harmonic of the given level
proc tones {n rate f0 second} {
    global pi
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$i / double($rate)}]
        lappend samples [expr {sin(2 * $pi * $f0 * $t) + $second * sin(4 * $pi * $f0 * $t + 0.3)}]
    }
    return $samples
}

# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------
runner::case second_harmonic_minus_60 {
    runner::near [spectrum::harmonic_dbc [tones 2048 62500 1000 1e-3] 62500 1000 2] -60.0 0.1
}

runner::case second_harmonic_twice_as_large {
    runner::near [spectrum::harmonic_dbc [tones 2048 62500 1000 2e-3] 62500 1000 2] -53.98 0.1
}

runner::case third_harmonic_absent {
    runner::true [expr {[spectrum::harmonic_dbc [tones 2048 62500 1000 1e-3] 62500 1000 3] < -100}] \
        "a record with no third harmonic shows one"
}

runner::case harmonic_needs_power_of_two {
    runner::fails {spectrum::harmonic_dbc [tones 2000 62500 1000 0] 62500 1000 2} "power of two"
}

runner::case harmonic_garbled_sample_fails {
    set samples [tones 2048 62500 1000 0]
    lset samples 100 1.0e-3x
    runner::fails {spectrum::harmonic_dbc $samples 62500 1000 2} "not a number"
}

runner::case harmonic_beyond_band_fails {
    runner::fails {spectrum::harmonic_dbc [tones 2048 62500 1000 0] 62500 20000 2} "too near the ends"
}

# ----------------------------------------------------------------------------
# Welch density
# ----------------------------------------------------------------------------
# uniform samples of variance 1/12 at 1 MHz: 2 x (1/12) / 1e6 per hertz
runner::case welch_white_density {
    expr {srand(7)}
    set samples {}
    for {set i 0} {$i < 16384} {incr i} {
        lappend samples [expr {rand() - 0.5}]
    }
    lassign [spectrum::welch $samples 1e6 512] frequencies densities
    runner::near [spectrum::band_mean $frequencies $densities 10e3 490e3] [expr {2.0 / 12 / 1e6}] 1.0e-8
}

runner::case welch_sine_power {
    lassign [spectrum::welch [tones 8192 62500 3000 0] 62500 1024] frequencies densities
    set resolution [expr {62500.0 / 1024}]
    set power [expr {[spectrum::band_mean $frequencies $densities 2500 3500] * (1000 + $resolution)}]
    runner::near $power 0.5 0.03
}

runner::case welch_short_record_fails {
    runner::fails {spectrum::welch [tones 1000 62500 1000 0] 62500 1024} "fewer than two segments"
}

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------
runner::case mirror_peak_and_skirts {
    runner::near [spectrum::mirror_gain 700 700 100] 10000.0 1e-6
    runner::near [spectrum::mirror_gain 1 700 100] 1.0 1e-5
    runner::near [spectrum::mirror_gain 7000 700 100] [expr {1.0 / 99.0**2}] 1e-6
}

# a flat density through the resonance: the noise bandwidth is pi f0 Q / 2
runner::case mirror_noise_bandwidth {
    set grid [spectrum::log_grid 10 50000 40000]
    set densities [lmap f $grid {spectrum::mirror_gain $f 700 100}]
    set band [spectrum::integrate_density $grid $densities]
    runner::near [expr {$band / ($pi * 700 * 100 / 2)}] 1.0 0.01
}

runner::case flat_density_integral {
    runner::near [spectrum::integrate_density {10 100 1000} {2 2 2}] 1980.0 1e-9
}

runner::case log_grid_refuses_zero {
    runner::fails {spectrum::log_grid 0 100 10} "log grid"
}

# ----------------------------------------------------------------------------
# Density tables
# ----------------------------------------------------------------------------
# 1/f is a straight line in log-log, so it interpolates exactly
runner::case interpolate_flicker_exact {
    set values [spectrum::interpolate {10 100 1000} {1e-12 1e-13 1e-14} {31.6 700}]
    runner::near [expr {[lindex $values 0] / (1e-11 / 31.6)}] 1.0 1e-9
    runner::near [expr {[lindex $values 1] / (1e-11 / 700)}] 1.0 1e-9
}

runner::case interpolate_outside_fails {
    runner::fails {spectrum::interpolate {10 100} {1 1} {5}} "outside the density table"
}

runner::case interpolate_garbled_fails {
    runner::fails {spectrum::interpolate {10 100} {1 2e-3x} {50}} "not two positive numbers"
}

# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------
runner::case modulator_idle_density_half {
    set bits [spectrum::sigma_delta 0.0 1000 0 4000 0 500e-9]
    runner::near [expr {[tcl::mathop::+ {*}$bits] / 4000.0}] 0.5 0.002
}

runner::case modulator_sine_amplitude {
    set bits [spectrum::sigma_delta 0.5 1953.125 0 32768 0 500e-9]
    # 64-clock means at 31.25 kHz, the sine on bin 32 of 512
    set means {}
    for {set i 0} {$i < 32768} {incr i 64} {
        lappend means [expr {2.0 * [tcl::mathop::+ {*}[lrange $bits $i [expr {$i + 63}]]] / 64 - 1}]
    }
    set bins [spectrum::power $means]
    # Hann window: a tone on a bin of amplitude a gives (a n / 4)^2 there
    runner::near [expr {4.0 * sqrt([lindex $bins 32]) / 512}] 0.5 0.01
}

runner::case modulator_refuses_full_scale {
    runner::fails {spectrum::sigma_delta 1.0 1000 0 100 0 500e-9} "below full scale"
}

runner::finish
