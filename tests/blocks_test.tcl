# ----------------------------------------------------------------------------
# blocks_test.tcl  calculations of the model's block runs
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts blocks.tcl]

set dir [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_blocks_test_[pid]]
file delete -force $dir
file mkdir $dir

# 25 points a decade from 1 Hz to 100 kHz
set frequencies [lmap n [blocks::range 126] {expr {10 ** ($n / 25.0)}}]

proc flicker {frequencies white corner} {
    return [lmap f $frequencies {expr {$white * (1 + $corner / $f)}}]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
runner::case fit_finds_white_and_corner {
    lassign [blocks::fit_flicker $frequencies [flicker $frequencies 2e-24 3000] 10 50e3] white corner residual
    runner::near [expr {$white / 2e-24}] 1.0 1e-6
    runner::near [expr {$corner / 3000}] 1.0 1e-6
    runner::near $residual 0.0 1e-6
}

runner::case fit_of_flat_noise_has_no_corner {
    lassign [blocks::fit_flicker $frequencies [flicker $frequencies 5e-23 0] 10 50e3] white corner
    runner::near [expr {$white / 5e-23}] 1.0 1e-6
    runner::near $corner 0.0 1e-6
}

# points outside the band carry a density that would double the white level
runner::case fit_keeps_to_its_band {
    set density [lmap f $frequencies s [flicker $frequencies 1e-24 100] {
        expr {$f > 50e3 * 1.001 || $f < 9.99 ? 2 * $s : $s}
    }]
    lassign [blocks::fit_flicker $frequencies $density 10 50e3] white corner
    runner::near [expr {$white / 1e-24}] 1.0 1e-6
    runner::near [expr {$corner / 100}] 1.0 1e-6
}

runner::case fit_refuses_garbled_density {
    set density [flicker $frequencies 1e-24 100]
    lset density 60 nan
    runner::fails {blocks::fit_flicker $frequencies $density 10 50e3} "not"
    lset density 60 -1e-24
    runner::fails {blocks::fit_flicker $frequencies $density 10 50e3} "not positive"
    runner::fails {blocks::fit_flicker [lrange $frequencies 0 end-1] [flicker $frequencies 1e-24 100] 10 50e3} "against"
}

runner::case fit_refuses_rising_density {
    set density [lmap f $frequencies {expr {1e-24 * (1 + $f / 1e4)}}]
    runner::fails {blocks::fit_flicker $frequencies $density 10 50e3} "negative"
}

# a pair of 1e-24 white with a 2 kHz corner, a coherent bias density of
# 3e-22 with a 500 Hz corner: S_one = u + c / 1024, S_fullscale = 32 u + c
runner::case noise_separates_pair_and_bias {
    set own [flicker $frequencies 1e-24 2000]
    set coherent [flicker $frequencies 3e-22 500]
    set one [lmap u $own c $coherent {expr {$u + $c / 1024.0}}]
    set fullscale [lmap u $own c $coherent {expr {32 * $u + $c}}]
    lassign [blocks::separate_noise $one $fullscale] pair bias
    lassign [blocks::fit_flicker $frequencies $pair 10 50e3] white corner
    runner::near [expr {$white / 1e-24}] 1.0 1e-6
    runner::near [expr {$corner / 2000}] 1.0 1e-6
    lassign [blocks::fit_flicker $frequencies $bias 10 50e3] white corner
    runner::near [expr {$white / 3e-22}] 1.0 1e-6
    runner::near [expr {$corner / 500}] 1.0 1e-6
}

# swapping the two records must not give the same answer
runner::case noise_separation_knows_which_is_which {
    set one [flicker $frequencies 2e-24 0]
    set fullscale [flicker $frequencies 1e-22 0]
    lassign [blocks::separate_noise $one $fullscale] pair bias
    lassign [blocks::separate_noise $fullscale $one] swapped_pair swapped_bias
    runner::true [expr {[lindex $pair 0] > 0 && [lindex $bias 0] > 0}] "a real pair gave a negative part"
    runner::true [expr {[lindex $swapped_bias 0] < 0}] "swapped records gave a positive bias density"
    runner::fails {blocks::separate_noise [lrange $one 0 end-1] $fullscale} "differ"
}

# ----------------------------------------------------------------------------
# Sigmas
# ----------------------------------------------------------------------------
runner::case sigma_of_known_values {
    runner::near [blocks::sigma {1.0 2.0 3.0 4.0}] [expr {sqrt(5.0 / 3.0)}] 1e-12
    runner::near [blocks::sigma {4.0 3.0 2.0 1.0}] [expr {sqrt(5.0 / 3.0)}] 1e-12
    runner::near [blocks::relative_sigma {9.0 11.0}] [expr {sqrt(2.0) / 10}] 1e-12
    runner::fails {blocks::sigma {1.0}} "two values"
}

# two copies at different levels: the level between copies is no unit sigma
runner::case unit_sigma_takes_out_each_copy_mean {
    set first {0.99 1.01 0.99 1.01}
    set second {2.02 1.98 2.02 1.98}
    set expected [expr {sqrt(4 * 1e-4 / 3 + 4 * 1e-4 / 3) / sqrt(2)}]
    runner::near [blocks::unit_sigma [list $first $second]] $expected 1e-9
    runner::near [blocks::unit_sigma [list $second $first]] $expected 1e-9
    runner::near [blocks::unit_sigma [list [lreverse $first] $second]] $expected 1e-9
    runner::near [blocks::unit_sigma [list {2.0 2.0} {3.0 3.0}]] 0.0 1e-12
}

# N/P ratio of 1.00, 1.02, 0.98 over three copies of four units
runner::case ratio_sigma_beyond_the_units {
    set p [list {1 1 1 1} {1 1 1 1} {1 1 1 1}]
    set n [list {1 1 1 1} {1.02 1.02 1.02 1.02} {0.98 0.98 0.98 0.98}]
    runner::near [blocks::ratio_sigma $p $n 0.0 0.0] 0.02 1e-9
    runner::near [blocks::ratio_sigma $p [lreverse $n] 0.0 0.0] 0.02 1e-9
    # units of 2 % each give 0.02 x sqrt(2 / 4) = 1.41 % to the ratio
    runner::near [blocks::ratio_sigma $p $n 0.02 0.02] [expr {sqrt(0.02 ** 2 - 0.02 ** 2 / 2)}] 1e-9
    runner::near [blocks::ratio_sigma $p $n 0.05 0.05] 0.0 1e-12
    runner::fails {blocks::ratio_sigma $p [lrange $n 0 1] 0.0 0.0} "against"
}

runner::case trim_weights_from_sums {
    set sums [dict create c16 100.0 c0 92.0 b0 92.5 b1 93.0 b2 94.0 b3 96.0 h 92.25]
    set weights [blocks::trim_weights $sums]
    foreach {name expected} {trim_w0 0.005 trim_w1 0.01 trim_w2 0.02 trim_w3 0.04 trim_w4 0.08 trim_wh 0.0025} {
        runner::near [dict get $weights $name] $expected 1e-12
    }
    dict unset sums b2
    runner::fails {blocks::trim_weights $sums} "b2"
}

# ----------------------------------------------------------------------------
# Header copy
# ----------------------------------------------------------------------------
set header "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n"

runner::case header_copy_switches_mismatch_on {
    set copy [blocks::mismatch_header $header 4711]
    runner::true [regexp -line {^\.param MC_MM_SWITCH=1$} $copy] "no MC_MM_SWITCH=1 in the copy"
    runner::true [regexp -line {^\.option seed=4711$} $copy] "no seed 4711 in the copy"
    runner::true [regexp -line {^\.param MC_PR_SWITCH=0$} $copy] "the process switch moved"
    runner::true [expr {![regexp -line {MC_MM_SWITCH=0} $copy]}] "MC_MM_SWITCH=0 is left"
}

runner::case header_copy_refuses_a_header_without_switch {
    set bare [string map {".param MC_MM_SWITCH=0\n" ""} $header]
    runner::fails {blocks::mismatch_header $bare 4711} "MC_MM_SWITCH"
}

runner::case header_copy_refuses_a_header_without_seed {
    set bare [string map {".option seed=1 \n" ""} $header]
    runner::fails {blocks::mismatch_header $bare 4711} "seed"
    runner::fails {blocks::mismatch_header $header 0} "seed"
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
proc round_parameters {} {
    set parameters [dict create]
    foreach name [blocks::parameter_names] {
        dict set parameters $name 1.5e-6
    }
    return $parameters
}

proc file_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

runner::case params_written_one_a_line {
    set parameters [round_parameters]
    dict set parameters extra 1.0
    set path [blocks::write_params [file join $dir params.txt] $parameters]
    set lines [file_lines $path]
    runner::true [expr {[llength $lines] == 64 * 3 + 27}] "[llength $lines] lines, expected 219"
    runner::true [expr {[lsearch $lines "ip_2_31 1.5e-06"] >= 0}] "no line ip_2_31"
    runner::true [expr {[lsearch -glob $lines "extra *"] < 0}] "an unknown name was written"
}

runner::case params_without_spreads {
    set parameters [dict remove [round_parameters] sigma_ip sigma_tia]
    set path [blocks::write_params [file join $dir nominal.txt] $parameters spreads]
    set lines [file_lines $path]
    runner::true [expr {[llength $lines] == 64 * 3 + 16}] "[llength $lines] lines, expected 208"
    runner::true [expr {[lsearch -glob $lines "sigma_*"] < 0}] "a spread was written"
}

runner::case params_without_spreads_or_noise {
    set parameters [dict remove [round_parameters] sigma_ip noise_tia_white]
    set path [blocks::write_params [file join $dir quiet.txt] $parameters {spreads noise}]
    set lines [file_lines $path]
    runner::true [expr {[llength $lines] == 64 * 3 + 10}] "[llength $lines] lines, expected 202"
    runner::true [expr {[lsearch -glob $lines "noise_*"] < 0}] "a noise entry was written"
    runner::true [expr {[lsearch -glob $lines "delay_2_31 *"] >= 0}] "no line delay_2_31"
}

runner::case params_without_delays {
    set parameters [dict remove [round_parameters] sigma_ip noise_tia_white delay_1_0]
    set path [blocks::write_params [file join $dir level.txt] $parameters {spreads noise delays}]
    set lines [file_lines $path]
    runner::true [expr {[llength $lines] == 64 * 2 + 10}] "[llength $lines] lines, expected 138"
    runner::true [expr {[lsearch -glob $lines "delay_*"] < 0}] "a delay was written"
    runner::true [expr {[lsearch -glob $lines "in_2_31 *"] >= 0}] "no line in_2_31"
}

runner::case params_refuse_an_unknown_group {
    runner::fails {blocks::write_params [file join $dir group.txt] [round_parameters] densities} "densities"
    runner::true [expr {![file exists [file join $dir group.txt]]}] "a file was written"
}

runner::case params_refuse_a_missing_entry {
    set parameters [dict remove [round_parameters] delay_1_17]
    runner::fails {blocks::write_params [file join $dir missing.txt] $parameters} "delay_1_17"
    runner::true [expr {![file exists [file join $dir missing.txt]]}] "a file was written"
}

runner::case params_refuse_a_garbled_entry {
    set parameters [round_parameters]
    dict set parameters rf 6.25kOhm
    runner::fails {blocks::write_params [file join $dir garbled.txt] $parameters} "rf"
    dict set parameters rf 6.25e3
    dict set parameters tau nan
    runner::fails {blocks::write_params [file join $dir garbled.txt] $parameters} "tau"
}

file delete -force $dir
runner::finish
