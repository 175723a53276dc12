# ----------------------------------------------------------------------------
# crossings.tcl  short benches at the corner crossings
# ----------------------------------------------------------------------------
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work build/crossings
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Each process at the other end of supply and temperature, fast devices hot at
# the low supply, and the passives against the devices. sky130 moves its
# resistors and capacitors together.
set crossings {
    ss_hot      ss 1.89 85 high
    ff_cold     ff 1.71  0 low
    ff_hot_low  ff 1.71 85 low
    ss_res_low  ss 1.71  0 low
    ff_res_high ff 1.89 85 high
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# The locked rows and the project's benches with the crossings in place of
# the corners. Rows that name their own corners are left out.
proc blocks {text} {
    set result {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^\[} $line]} {
            lappend result $current
            set current ""
        }
        append current $line\n
    }
    lappend result $current
    return $result
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set config ""
foreach block [blocks [read_text signoff/esstilt.limits.toml]] {
    if {[string match {\[\[corner\]\]*} $block] || [regexp -line {^corners\s*=} $block]} {
        continue
    }
    append config $block
}
foreach {name process vdd temp passives} $crossings {
    append config "\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\"\n"
    append config "vdd     = $vdd\ntemp    = $temp\nres     = \"$passives\"\ncap     = \"$passives\"\n\n"
}
foreach block [blocks [read_text signoff/esstilt.toml]] {
    if {[regexp -line {^include\s*=} $block] || [regexp -line {^corners\s*=} $block]
        || [string match {\[\[fault\]\]*} $block]} {
        continue
    }
    append config $block
}
set channel [open $work/crossings.toml w]
puts -nonewline $channel $config
close $channel

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Whole-circuit runs hold about 2.3 GB each, so eight at a time fit the 24 GB
# of these machines. A run that misses a row makes signoff exit non-zero,
# which is a result here, not a stop.
proc sim {label args} {
    global work
    set command [list signoff sim {*}$args --out $work/$label]
    puts "+ [join $command]"
    catch {exec {*}$command 2>@1} output
    set channel [open $work/$label.txt w]
    puts $channel $output
    close $channel
    puts $output
}

set names [join [dict keys $crossings] ,]
sim short $work/crossings.toml noise calib tia_loop bias_loop startup \
    --corner $names --samples 0 -j 8
sim comparator $work/crossings.toml comparator --corner $names -j 8
sim system $work/crossings.toml system --corner ss_res_low,ff_hot_low --at density=4 -j 2
sim calib_samples signoff/esstilt.toml calib --corner fast_hot,slow_cold -j 8
