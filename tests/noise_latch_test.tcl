# ----------------------------------------------------------------------------
# noise_latch_test.tcl  noise bench on a wrong latch state prints no figure
# ----------------------------------------------------------------------------
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]

# The patch sets half of the delivering latches to the wrong value. The
# copy's noise bench must then meet a full-scale output near 0 V instead of
# 0.8 V and print neither noise figure.
set copy [file join [file normalize [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]] \
    esstilt_noise_latch_[pid]]
file delete -force $copy
file mkdir $copy
foreach item {circuits benches scripts signoff rtl tests} {
    file copy [file join $root $item] $copy
}

runner::case noise_wrong_latches_print_no_figure {
    exec patch -d $copy -p1 -i [file join $root tests faults noise_half_latches.patch]
    catch {exec sh -c "cd '$copy' && signoff sim signoff/esstilt.toml noise --corner tt 2>&1"} output
    puts $output
    set log [file join $copy build signoff esstilt.sim.noise spec noise tt noise_fs.log]
    if {![file exists $log]} {
        error "the patched noise bench left no log $log, so it did not run"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^op_vdiff = (\S+)\s*$} $text -> level] || ![string is double -strict $level]} {
        error "the patched noise bench printed no operating point"
    }
    runner::true [expr {abs($level - 0.8) > 0.016}] "patched full-scale output is $level V, the patch did not take"
    runner::true [expr {![regexp {fs_uvrms=} $output] && ![regexp {mid_uvrms=} $output]}] \
        "the patched noise bench printed a noise figure"
}

file delete -force $copy
runner::finish
