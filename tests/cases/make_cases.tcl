# ----------------------------------------------------------------------------
# make_cases.tcl  writes the synthetic records of tests/measure_test.tcl
# ----------------------------------------------------------------------------
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]

proc write {name lines} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# step of 1.2 V at 10 us with a 2 us time constant, 50 ns points
set lines {"time vdiff"}
for {set index 0} {$index <= 1200} {incr index} {
    set t [expr {$index * 50e-9}]
    set v [expr {$t < 10e-6 ? -0.6 : 0.6 - 1.2 * exp(-($t - 10e-6) / 2e-6)}]
    lappend lines [format "%.9e %.9e" $t $v]
}
write step_tau2us.txt $lines

# 0.25 V with a 1 MHz sine, steps of 10 ns and 3 ns in turns of 50 points
set lines {"time vdiff"}
set t 0.0
set index 0
while {$t < 20e-6} {
    lappend lines [format "%.9e %.9e" $t [expr {0.25 + 0.1 * sin(2 * acos(-1) * $t / 1e-6)}]]
    set t [expr {$t + (($index / 50) % 2 == 0 ? 10e-9 : 3e-9)}]
    incr index
}
lappend lines [format "%.9e %.9e" 20e-6 0.25]
write uneven_sine.txt $lines

# flat 1 uV per root hertz, 1 Hz to 100 kHz at 20 points a decade
set lines {"frequency onoise_spectrum"}
for {set index 0} {$index <= 100} {incr index} {
    lappend lines [format "%.9e %.9e" [expr {10 ** ($index / 20.0)}] 1e-6]
}
write flat_noise.txt $lines

# flicker, density squared 1e-12 / f, at 40 points a decade
set lines {"frequency onoise_spectrum"}
for {set index 0} {$index <= 200} {incr index} {
    set f [expr {10 ** ($index / 40.0)}]
    lappend lines [format "%.9e %.9e" $f [expr {sqrt(1e-12 / $f)}]]
}
write flicker_noise.txt $lines

# switch gates: data off at 100 ns and VCM on at 102 ns, then VCM off at
# 200 ns and data on at 201.5 ns
write gates_known.txt {
    "time data vcm"
    "0.000000000e+00 1.8 0" "9.950000000e-08 1.8 0" "1.005000000e-07 0 0"
    "1.015000000e-07 0 0" "1.025000000e-07 0 1.8" "1.995000000e-07 0 1.8"
    "2.005000000e-07 0 0" "2.010000000e-07 0 0" "2.020000000e-07 1.8 0"
    "3.000000000e-07 1.8 0"
}

# density table with no header
write plain_columns.txt {"10 1e-12" "100 1e-13" "1000 2.5e-14"}

# bad input
write garbled.txt {"time vdiff" "0 0.1" "1e-6 abc" "2e-6 0.3"}
write short_row.txt {"time vdiff" "0 0.1" "1e-6" "2e-6 0.3"}
write header_only.txt {"time vdiff"}
