# ----------------------------------------------------------------------------
# noise_latch_test.tcl  noise bench on a wrong latch state prints no figure
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]

# The patch loads the delivering latches with the midscale pattern before the
# full-scale noise run. The copy's noise bench must then meet a full-scale
# output near 0 V instead of 0.8 V and print neither noise figure. The array
# stays schematic here, since only the bench's own check is under test.
set copy [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_noise_latch_[pid]]
file delete -force $copy
file mkdir $copy
foreach item {circuits benches scripts signoff rtl tests} {
    file copy [file join $root $item] $copy
}

runner::case noise_wrong_latches_print_no_figure {
    exec patch -d $copy -p1 -i [file join $root tests faults noise_settle_wrong_taps.patch]
    catch {exec sh -c "cd '$copy' && signoff sim signoff/esstilt.toml noise --corner tt --schematic --out build/noise_test 2>&1"} output
    puts $output
    set log [file join $copy build noise_test spec noise tt command.log]
    if {![file exists $log]} {
        error "the patched noise bench left no log $log, so it did not run"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^noise: fs op OUTP - OUTN (\S+) V, target (\S+) V} $text -> level target]
        || ![string is double -strict $level] || ![string is double -strict $target]} {
        error "the patched noise bench printed no operating point"
    }
    runner::true [expr {abs($level - $target) > 0.016}] "patched full-scale output is $level V against $target V, the patch did not take"
    runner::true [expr {![regexp {fs_uvrms=} $output] && ![regexp {mid_uvrms=} $output]}] \
        "the patched noise bench printed a noise figure"
}

file delete -force $copy
runner::finish
