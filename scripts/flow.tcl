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
    foreach program {logic_bench logic_reset} {
        run iverilog -g2012 -Wall -I model -o build/rtl/$program.vvp \
            rtl/esstilt_logic.sv model/esstilt_model.sv benches/$program.sv
    }
    file mkdir build/model
    foreach program {model_record model_draws} {
        run iverilog -g2012 -Wall -I model -o build/model/$program.vvp \
            rtl/esstilt_logic.sv model/esstilt_model.sv model/$program.sv
    }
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
        {vvp -n build/rtl/logic_bench.vvp +params=tests/cases/model_params.txt}
        {tclsh tests/logic_test.tcl}
        {tclsh tests/noise_latch_test.tcl}
        {tclsh tests/model_test.tcl}
        {tclsh tests/spectrum_test.tcl}
        {tclsh tests/blocks_test.tcl}
        {tclsh tests/flow_test.tcl}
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

# The main job: the whole-circuit bench at typical, side by side. Each row
# keeps its own densities, which makes the runs at 1/8, 1/2 and 7/8. An --at
# argument would be merged into every row and demand the settling and supply
# figures at densities that do not measure them.
proc target_system {} {
    require signoff
    run signoff sim signoff/esstilt.toml system --corner tt -j 3
}

# The search and 20 switching clocks after DONE at density 1/2, at each
# corner with the system bench's own step control and with the plain one
# (TMAX 50 ns and xtrtol 7 throughout), all six side by side. signoff sim
# exits non-zero here, since a slice leaves the level rows without a value,
# so each slice is judged by the figures that it prints.
proc target_slice {} {
    require signoff
    set corners {tt slow_cold fast_hot}
    set pipes {}
    foreach {variant settings} {own {} plain {ESSTILT_TMAX=50n ESSTILT_LATE_XTRTOL=}} {
        set command [list env ESSTILT_SLICE=1 {*}$settings signoff sim signoff/esstilt.toml system \
            --corner [join $corners ,] --at density=4 -j 3 --out build/signoff/slice_$variant]
        puts "+ [join $command]"
        dict set pipes $variant [open "|$command 2>@1" r]
    }
    set figures [dict create]
    dict for {variant pipe} $pipes {
        set output [read $pipe]
        catch {close $pipe}
        puts $output
    }
    foreach variant [dict keys $pipes] {
        foreach corner $corners {
            set log build/signoff/slice_$variant/spec/system/${corner}_density_4.0/command.log
            if {![file exists $log]} {
                error "flow: the $variant slice at $corner left no log"
            }
            set channel [open $log r]
            set text [read $channel]
            close $channel
            foreach name {cpu_s trim_code clock_points search_points level_v} {
                if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
                    error "flow: the $variant slice at $corner printed no $name"
                }
                dict set figures $variant $corner $name $value
            }
        }
    }
    foreach corner $corners {
        set own [dict get $figures own $corner]
        set plain [dict get $figures plain $corner]
        puts [format "slice %-9s CPU %.0f s against %.0f s plain (%.1f%%), %.1f against %.1f points a switching clock, code %s against %s, level %.3f mV from plain" \
            $corner [dict get $own cpu_s] [dict get $plain cpu_s] \
            [expr {100.0 * [dict get $own cpu_s] / [dict get $plain cpu_s]}] \
            [dict get $own clock_points] [dict get $plain clock_points] \
            [dict get $own trim_code] [dict get $plain trim_code] \
            [expr {1e3 * abs([dict get $own level_v] - [dict get $plain level_v])}]]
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

# The datasheet's curves from a whole sign-off's run folders, with the
# model programs of build/model. Not part of CI.
proc target_plots {{run build/signoff/esstilt} {name ""}} {
    require gnuplot
    require vvp
    set command [list tclsh scripts/plots.tcl $run]
    if {$name ne ""} {
        lappend command $name
    }
    run {*}$command
}

# The search logic through the stock OpenROAD flow, into build/flow
proc target_flow {} {
    foreach tool {make yosys openroad klayout} {
        require $tool
    }
    run tclsh flow/flow.tcl build/flow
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

set target target_[lindex $argv 0]
if {$argc < 1 || [info procs $target] eq "" || $argc - 1 > [llength [info args $target]]} {
    puts stderr "usage: tclsh scripts/flow.tcl rtl|layout|test|system|slice|crossings|flow|signoff|clean"
    puts stderr "       tclsh scripts/flow.tcl plots \[RUN_FOLDER \[RUN_NAME\]\]"
    exit 2
}
if {[catch {$target {*}[lrange $argv 1 end]} message]} {
    puts stderr $message
    exit 1
}
