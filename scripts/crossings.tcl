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
# Each of the project's configurations with the crossings as further
# corners, and the latch deck of steer as a further bench of the models
# configuration
proc write_config {path included extra} {
    global crossings
    set config "include = \"$included\"\n\n"
    foreach {name process vdd temp passives} $crossings {
        append config "\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\"\n"
        append config "vdd     = $vdd\ntemp    = $temp\nres     = \"$passives\"\ncap     = \"$passives\"\n\n"
    }
    set channel [open $path w]
    puts -nonewline $channel "$config$extra"
    close $channel
}
write_config $work/crossings.toml signoff/esstilt.toml \
    "\[\[bench\]\]\nname = \"steer_latch\"\ndeck = \"benches/steer_latch.sp\"\n"
write_config $work/array_crossings.toml signoff/gen_array.toml ""

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# A whole-circuit run holds about 2.6 GB, so seven at a time fit the 23 GB of
# these machines; ESSTILT_JOBS lowers that when other runs share the machine.
# The two system runs take the longest and start first, beside the rest. A
# run that misses a row makes signoff exit non-zero, which is a result here,
# not a stop.
set jobs [expr {[info exists env(ESSTILT_JOBS)] ? $env(ESSTILT_JOBS) : 7}]

proc command_for {label args} {
    global work
    return [list signoff sim {*}$args --out $work/$label]
}

proc keep {label output} {
    global work
    set channel [open $work/$label.txt w]
    puts $channel $output
    close $channel
    puts $output
}

proc sim {label args} {
    set command [command_for $label {*}$args]
    puts "+ [join $command]"
    catch {exec {*}$command 2>@1} output
    keep $label $output
}

set names [join [lmap {name process vdd temp passives} $crossings {set name}] ,]
set system [command_for system $work/crossings.toml system --corner ss_res_low,ff_hot_low \
    --at density=4 -j 2]
puts "+ [join $system]"
set pipe [open "|$system 2>@1" r]

set rest [expr {max($jobs - 2, 1)}]
sim gates $work/crossings.toml steer_latch phase_gap --corner tt,slow_cold,fast_hot,$names -j $rest
sim short $work/crossings.toml noise calib calib_hold tia_loop bias_loop startup \
    --corner $names --samples 0 -j $rest
sim array $work/array_crossings.toml noise --corner $names -j $rest
sim comparator $work/crossings.toml comparator --corner $names -j $rest
sim calib_samples signoff/esstilt.toml calib --corner fast_hot,slow_cold -j $rest

set output [read $pipe]
catch {close $pipe}
keep system $output
