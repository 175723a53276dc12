# ----------------------------------------------------------------------------
# flow.tcl  make targets of esstilt
# ----------------------------------------------------------------------------
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc run {args} {
    puts "+ [join $args]"
    exec {*}$args >@ stdout 2>@ stderr
}

proc require {tool} {
    if {[auto_execok $tool] eq ""} {
        error "flow: $tool is not installed"
    }
}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
proc target_rtl {} {
    require iverilog
    file mkdir build/rtl
    run iverilog -g2012 -Wall -o build/rtl/esstilt_cosim.vvp \
        rtl/esstilt_logic.sv rtl/esstilt_cosim.sv
    run iverilog -g2012 -Wall -o build/rtl/search_tb.vvp \
        rtl/esstilt_logic.sv tests/logic/search_tb.sv
}

# Each program ends on a line 'N passed, N failed'; the sums close the run.
proc target_test {} {
    require vvp
    require ngspice
    require signoff
    set passed 0
    set failed 0
    set broken 0
    foreach step {
        {tclsh tests/measure_test.tcl}
        {tclsh tests/bench_test.tcl}
        {vvp -n build/rtl/search_tb.vvp}
        {tclsh tests/noise_latch_test.tcl}
    } {
        puts "+ [join $step]"
        set status [catch {exec {*}$step 2>@1} output]
        puts $output
        set counted [regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]
        if {$counted} {
            incr passed $good
            incr failed $bad
        } else {
            puts "flow: [lindex $step end] gave no count of its cases"
            incr broken
        }
        if {$status && $counted && $bad == 0} {
            puts "flow: [lindex $step end] exited abnormally after a clean count"
            incr broken
        }
    }
    puts "$passed passed, [expr {$failed + $broken}] failed"
    if {$failed || $broken} {
        error "flow: tests failed"
    }
}

# The main job: the whole-circuit bench at typical, one run a density
proc target_system {} {
    require signoff
    foreach density {1 4 7} {
        run signoff sim signoff/esstilt.toml system --corner tt --at density=$density
    }
}

# CPU of the search and 20 switching clocks after DONE, both corners at once.
# signoff sim exits non-zero here, since a slice leaves the level rows without
# a value, so the slice is judged by its own cpu_s figures.
proc target_slice {} {
    require signoff
    set ::env(ESSTILT_SLICE) 1
    set command {signoff sim signoff/esstilt.toml system --corner tt,slow_cold --at density=4 -j 2 --out build/signoff/slice}
    puts "+ [join $command]"
    catch {exec {*}$command 2>@1} output
    unset ::env(ESSTILT_SLICE)
    puts $output
    foreach corner {tt slow_cold} {
        set pattern [string map [list CORNER $corner] {^system CORNER density=4\S*: .*cpu_s=([0-9.eE+-]+)}]
        if {![regexp -line $pattern $output -> seconds]} {
            error "flow: the slice at $corner printed no cpu_s"
        }
        puts "slice $corner: $seconds s of ngspice CPU for 86 us of search and 20 switching clocks"
    }
}

# The generator array from the kit's device generators, into build/layout
proc target_layout {} {
    require magic
    run magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        layout/gen_array.tcl
}

# Short benches at the corner crossings, system at two of them, and the
# calibration's mismatch samples at the outer corners. Not part of CI.
proc target_crossings {} {
    require signoff
    run tclsh scripts/crossings.tcl
}

# Every configuration, seven simulations at a time (2.6 GB each)
proc target_signoff {} {
    require signoff
    foreach config {signoff/esstilt.toml signoff/gen_array.toml} {
        run signoff run $config -j 7
    }
}

proc target_clean {} {
    file delete -force build
}

if {$argc != 1 || [info procs target_[lindex $argv 0]] eq ""} {
    puts stderr "usage: tclsh scripts/flow.tcl rtl|layout|test|system|slice|crossings|signoff|clean"
    exit 2
}
if {[catch {target_[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
