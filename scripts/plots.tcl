# ----------------------------------------------------------------------------
# plots.tcl  datasheet curves from a sign-off run's records
# ----------------------------------------------------------------------------
package require Tcl 8.6

# Writes doc/step_tt.png (the 7/8 system run at tt) and doc/noise_tt.png (the
# static noise densities at tt) from the records that a whole sign-off left in
# its run folders. Usage: tclsh scripts/plots.tcl [RUN_FOLDER]
set root [file normalize [file join [file dirname [info script]] ..]]
set run [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root build signoff esstilt]}]
if {[auto_execok gnuplot] eq ""} {
    error "plots: gnuplot is not installed"
}

proc need {path} {
    if {![file exists $path]} {
        error "plots: no record $path"
    }
    return $path
}

set step  [need [file join $run spec system tt_density_7 record.txt]]
set fs    [need [file join $run spec noise tt noise_fs.txt]]
set mid   [need [file join $run spec noise tt noise_mid.txt]]

set script [string map [list @STEP@ $step @FS@ $fs @MID@ $mid @DOC@ [file join $root doc]] {
set terminal pngcairo size 800,450 font "Sans,10"
set grid

set output "@DOC@/step_tt.png"
set title "Whole circuit at tt: start-up search, 1/8 and step to 7/8 (generator arrays extracted)"
set xlabel "time (us)"
set ylabel "OUTP - OUTN (V)"
set key off
plot "@STEP@" using ($1*1e6):2 every ::1 with lines lw 1

set output "@DOC@/noise_tt.png"
set title "Static output noise density at tt, .noise estimate (generator arrays extracted)"
set xlabel "frequency (Hz)"
set ylabel "density (nV/rtHz)"
set logscale xy
set key top right
set arrow from 10, graph 0 to 10, graph 1 nohead dt 2
set arrow from 50000, graph 0 to 50000, graph 1 nohead dt 2
plot "@FS@" using 1:($2*1e9) every ::1 with lines lw 2 title "full scale", \
     "@MID@" using 1:($2*1e9) every ::1 with lines lw 2 title "midscale"
}]
set channel [open |[list gnuplot] w]
puts $channel $script
close $channel
puts "plots: doc/step_tt.png and doc/noise_tt.png written from $run"
