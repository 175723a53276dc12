# ----------------------------------------------------------------------------
# bench.tcl  deck writing and ngspice runs for command benches
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # 2 MHz clock with rising edges at 250 ns + k x 500 ns, RST_N at 30 us
    variable period     500e-9
    variable first_rise 250e-9
    variable release    30e-6

    # Times at which ngspice's Icarus shim found the logic ahead of the
    # circuit, from the last ngspice run, not yet judged by the bench
    variable unjudged {}
}

# Time of rising edge n after the release of RST_N at release
proc bench::edge {release n} {
    variable period
    variable first_rise
    return [expr {$first_rise + (int(($release - $first_rise) / $period) + $n) * $period}]
}

proc bench::env_number {name} {
    global env
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        error "bench: environment variable $name is missing or not a number"
    }
    return $env($name)
}

proc bench::env_path {name} {
    global env
    if {![info exists env($name)] || ![file exists $env($name)]} {
        error "bench: environment variable $name is missing or names no file"
    }
    return [file normalize $env($name)]
}

proc bench::run_dir {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "bench: SIGNOFF_DIR is not set, so this bench runs under signoff only"
    }
    file mkdir $env(SIGNOFF_DIR)
    return [file normalize $env(SIGNOFF_DIR)]
}

# Compiled afresh in the run folder, so that a run never meets a stale build
proc bench::compile_logic {dir} {
    variable root
    set output [file join $dir esstilt_cosim.vvp]
    exec iverilog -g2012 -o $output \
        [file join $root rtl esstilt_logic.sv] [file join $root rtl esstilt_cosim.sv]
    return $output
}

# A program of the real-number model with the product logic, compiled afresh
# in the run folder like the logic
proc bench::compile_model {dir program} {
    variable root
    set output [file join $dir $program.vvp]
    exec iverilog -g2012 -I [file join $root model] -o $output [file join $root rtl esstilt_logic.sv] \
        [file join $root model esstilt_model.sv] [file join $root model $program.sv]
    return $output
}

# A program of benches/ with the product logic and the model, compiled
# afresh in the run folder like the model programs
proc bench::compile_bench {dir program} {
    variable root
    set output [file join $dir $program.vvp]
    if {[catch {exec iverilog -g2012 -I [file join $root model] -o $output [file join $root rtl esstilt_logic.sv] \
            [file join $root model esstilt_model.sv] [file join $root benches $program.sv]} message]} {
        error "bench: benches/$program.sv did not compile: $message"
    }
    return $output
}

# Runs a compiled model program with plusargs, its output into log. Returns
# the output and the program's CPU time. Icarus exits non-zero on $fatal,
# and any line of error or fatal fails the run as well.
proc bench::run_model {vvp log plusargs} {
    set command "TIMEFORMAT='model cpu %U %S' && time vvp -n '$vvp'"
    foreach argument $plusargs {
        append command " '+$argument'"
    }
    set failed [catch {exec bash -c $command >& $log}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "bench: the model program [file tail $vvp] failed, see $log"
    }
    if {[regexp -nocase -line {^.*\m(error|fatal)\M.*$} $text line]} {
        error "bench: the model program [file tail $vvp] reported '$line' in $log"
    }
    if {![regexp -line {^model cpu ([0-9.]+) ([0-9.]+)$} $text -> user system]} {
        error "bench: no CPU time in $log"
    }
    return [list $text [expr {$user + $system}]]
}

# Result lines of model_draws, one a draw: index, final code, pre-trim and
# post-search imbalance of the worse bench in percent. Lines of four fields
# that start with an integer are results, and each must hold numbers.
proc bench::draw_results {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 4 && [string is integer -strict [lindex $values 0]]} {
            foreach value [lrange $values 1 end] {
                if {![string is double -strict $value]} {
                    error "bench: draw line '$line' holds '$value', not a number"
                }
            }
            lappend rows $values
        }
    }
    return $rows
}

# Stream file of a model program, one bit a line
proc bench::write_stream {path bits} {
    set channel [open $path w]
    puts -nonewline $channel [join $bits \n]\n
    close $channel
}

# Clock record of model_record: end time, mean output over the clock, trim
# code, CAL and DONE, one clock a line. Returns the columns by name.
proc bench::read_model_record {path} {
    set lines [measure::read_lines $path]
    if {[llength $lines] < 2} {
        error "bench: model record $path holds fewer than two clocks"
    }
    set names {time vdiff code cal done}
    set columns [dict create]
    foreach name $names column [measure::number_columns $path $lines [llength $names] 1] {
        dict set columns $name $column
    }
    return $columns
}

# Clock means of a model record from clock first on, count of them
proc bench::model_clock_means {path first count} {
    set record [read_model_record $path]
    set means [lrange [dict get $record vdiff] $first [expr {$first + $count - 1}]]
    if {[llength $means] != $count} {
        error "bench: $path holds [llength $means] clocks from clock $first, $count needed"
    }
    return $means
}

# Mean of the clock means whose clock lies inside start to stop
proc bench::model_window_mean {record start stop} {
    variable period
    set sum 0.0
    set count 0
    foreach t [dict get $record time] value [dict get $record vdiff] {
        if {$t - $period >= $start - 1e-12 && $t <= $stop + 1e-12} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "bench: the model record holds no clock between $start and $stop"
    }
    return [expr {$sum / $count}]
}

proc bench::include {path} {
    variable root
    return ".include [file join $root $path]\n"
}

proc bench::header {title} {
    set text "$title\n"
    append text ".include [env_path SIGNOFF_HEADER]\n"
    append text ".include [env_path SIGNOFF_NETLIST]\n"
    append text [include circuits/esstilt.sp]
    return $text
}

# Model of each steering switch, from the steer subcircuit of the netlist in
# use. Pair currents are read on these switches, because they stay schematic
# where the generator array is extracted and its devices are renumbered.
proc bench::switch_models {} {
    set channel [open [env_path SIGNOFF_NETLIST] r]
    set netlist [read $channel]
    close $channel
    if {![regexp -nocase {\n\.subckt\s+steer\s.*?\n\.ends} $netlist steer]} {
        error "bench: no steer subcircuit in the netlist"
    }
    set models [dict create]
    foreach name {xspa xspb xspv xsna xsnb xsnv} {
        if {![regexp -nocase -line "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $steer -> model]} {
            error "bench: switch $name not found in steer"
        }
        dict set models $name [string tolower $model]
    }
    return $models
}

# Generator and cascode devices of pair k of gen_array, found by their
# terminals, since an extracted array numbers its devices in drawing order.
# Returns instance and model pairs: P generator, P cascode, N cascode, N
# generator.
proc bench::pair_devices {k} {
    set channel [open [env_path SIGNOFF_NETLIST] r]
    set netlist [string tolower [read $channel]]
    close $channel
    # continuation lines joined, so that each card is one line; the body is
    # cut out by plain search, which takes milliseconds where a regular
    # expression over the extracted array took half a minute
    set lines [split [string map [list "\n+" " "] $netlist] \n]
    set first [lsearch -regexp $lines {^\.subckt\s+gen_array\s}]
    if {$first < 0} {
        error "bench: no gen_array subcircuit in the netlist"
    }
    set last [lsearch -regexp -start $first $lines {^\.ends}]
    if {$last < 0} {
        error "bench: the gen_array subcircuit of the netlist has no end"
    }
    set body [join [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] \n]
    set found {}
    foreach {gate pair} [list vbp [list sp$k vdd] vcp [list p$k sp$k] vcn [list n$k sn$k] vbn [list sn$k vss]] {
        set match {}
        foreach line [split $body \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 6 || ![string match x* [lindex $words 0]]} {
                continue
            }
            lassign $words name drain gate_node source
            if {$gate_node eq $gate && [lsort [list $drain $source]] eq [lsort $pair]} {
                lappend match $name [lindex $words 5]
            }
        }
        if {[llength $match] != 2} {
            error "bench: [expr {[llength $match] / 2}] devices of pair $k with gate $gate in gen_array, expected one"
        }
        lappend found {*}$match
    }
    return $found
}

# Drain current vector of one switch of a steer instance
proc bench::switch_current {instance name models} {
    return "@m.xdut.$instance.$name.m[dict get $models $name]\[id\]"
}

# ----------------------------------------------------------------------------
# Bit stream
# ----------------------------------------------------------------------------
# levels holds density and start time pairs. BS is low before the first start
# and changes 1 ns after falling clock edges. Bit k of a density d in eighths
# is the carry of a first-order accumulator, so the ones are evenly spread.
# A density may be a fraction of an eighth, such as 0.25 for 1/32.
# Returns the bit set at each falling edge from first_rise + period / 2 on,
# while the edge is before stop.
proc bench::stream_bits {levels first_rise period stop} {
    set bits {}
    set accumulator 0
    set pairs [lsort -real -index 1 -stride 2 $levels]
    set time [expr {$first_rise + $period / 2}]
    set next 0
    set density 0
    while {$time < $stop} {
        while {$next < [llength $pairs] && [lindex $pairs [expr {$next + 1}]] <= $time + 1e-12} {
            set density [lindex $pairs $next]
            incr next 2
        }
        set accumulator [expr {$accumulator + $density}]
        set bit [expr {$accumulator >= 8 ? 1 : 0}]
        if {$bit} {
            set accumulator [expr {$accumulator - 8}]
        }
        lappend bits $bit
        set time [expr {$time + $period}]
    }
    return $bits
}

proc bench::stream_source {levels first_rise period stop} {
    set points [list 0 0]
    set value 0
    set time [expr {$first_rise + $period / 2}]
    foreach bit [stream_bits $levels $first_rise $period $stop] {
        if {$bit != $value} {
            lappend points [format %.3fn [expr {$time * 1e9 + 1}]] [expr {$value ? "{vdd}" : 0}]
            lappend points [format %.3fn [expr {$time * 1e9 + 2}]] [expr {$bit ? "{vdd}" : 0}]
            set value $bit
        }
        set time [expr {$time + $period}]
    }
    set text "VBS BSS 0 pwl("
    set column 0
    foreach point $points {
        if {$column == 8} {
            append text "\n+ "
            set column 0
        }
        append text "$point "
        incr column
    }
    return "[string trimright $text])\n"
}

# Analog CLK, aligned with the logic's clock, from the first rising edge at or
# after start on. An empty start holds CLK low. A plain pulse: a ramp with a
# corner every 0.25 ns kept the time step short over the clock ramps, but
# whole system runs still took steps of 0.75 ns over some phase edges and read
# the gap short of the window (doc/failures.rst, entry 16).
proc bench::clock_source {start first_rise period} {
    if {$start eq ""} {
        return "VCLK CLKS 0 0\n"
    }
    set cycles [expr {int(ceil(($start - $first_rise) / $period - 1e-9))}]
    set delay [expr {$first_rise + max($cycles, 0) * $period}]
    set width [expr {$period / 2 - 1e-9}]
    return [format "VCLK CLKS 0 pulse(0 {vdd} %.3fn 1n 1n %.3fn %.3fn)\n" \
        [expr {$delay * 1e9}] [expr {$width * 1e9}] [expr {$period * 1e9}]]
}

# RST_N rises at the first time and is pulsed low for 100 ns at each later one
proc bench::reset_source {times} {
    set release [lindex $times 0]
    set text "VRST RSTS 0 pwl(0 0 [format %.3fn [expr {$release * 1e9}]] 0"
    append text " [format %.3fn [expr {$release * 1e9 + 1}]] {vdd}"
    foreach pulse [lrange $times 1 end] {
        set start [expr {$pulse * 1e9}]
        append text "\n+ [format %.3fn $start] {vdd} [format %.3fn [expr {$start + 1}]] 0"
        append text " [format %.3fn [expr {$start + 100}]] 0 [format %.3fn [expr {$start + 101}]] {vdd}"
    }
    return "$text)\n"
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
# stops is the number of stop conditions in the deck's control section,
# each of which interrupts the transient once before a resume.
proc bench::run_ngspice {dir name deck {stops 0}} {
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $dir $name.log]

    # The settings of signoff's own decks. Without ng_nomodcheck and hsa the
    # kit's parameter expansion takes minutes instead of seconds. xtrtol keeps
    # the usual truncation-error tolerance of 7, which ngspice otherwise drops
    # to 1 for the whole circuit as soon as a bridge is present.
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset xtrtol=7"
    close $channel

    # bash's time reports the user and system CPU of ngspice into the log
    set command "cd '$dir' && TIMEFORMAT='ngspice cpu %U %S' && time ngspice -b '$path'"
    set failed [catch {exec bash -c $command >& $log} message options]
    set channel [open $log r]
    set text [read $channel]
    close $channel

    # bash reports a child ended by SIGKILL as 'Killed', which on these
    # machines is the kernel's out-of-memory killer
    if {$failed} {
        set code [lindex [dict get $options -errorcode] end]
        set line "exit status $code"
        if {[regexp -line {^.*\mKilled\M.*$} $text line] || $code == 137} {
            error "bench: ngspice was killed on $path ([string trim $line]), most likely by the kernel for lack of memory; see $log"
        }
        error "bench: ngspice failed on $path, see $log"
    }
    # The Icarus shim prints this line when the circuit steps back after the
    # logic has run ahead. The shim then holds the logic until the circuit
    # has caught up, so the run goes on, but the bench must judge each such
    # step (bench::judge_reversals) before it may print a figure.
    variable unjudged
    set shim {^Error: time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\) in Icarus Shim VPI!$}
    set unjudged {}
    foreach {line ahead back} [regexp -all -inline -line $shim $text] {
        lappend unjudged [list $ahead $back]
    }
    set checked [regsub -all -line $shim $text ""]
    set met [regexp -all -line {^\d+: condition met: stop } $checked]
    if {$met != $stops} {
        error "bench: ngspice met $met stop conditions in $log, the deck holds $stops"
    }
    set checked [regsub -all -line {^tran simulation interrupted$} $checked ""]
    if {[regexp -all -line {^doAnalyses: pause requested$} $checked] != $stops} {
        error "bench: ngspice paused a different number of times than the $stops stops of $log"
    }
    foreach pattern {{\merror\M} {timestep too small} {simulation interrupted}} {
        if {[regexp -nocase -line "^.*$pattern.*$" $checked line]} {
            error "bench: ngspice reported '$line' in $log"
        }
    }
    return $text
}

# Judges the steps back of the last run. While the circuit steps back from
# the logic's time to an earlier one, the shim holds the logic, so an input
# that changes in between reaches it late, and the outputs that the logic
# made at its own time may reach the circuit early by up to the difference.
# A step back is harmless when no input of the logic changes in between, the
# digital clock included. Its clock has an edge every half period, so outputs
# made at an edge then come at most that early, within the half period before
# it: there the latches of the bench that the edge sends idle are still
# opaque, and a step of TRIM or CMPCLK only starts earlier by that much. inputs holds the times
# at which RST_N, BS and CMP cross half the supply in the record.
proc bench::judge_reversals {inputs} {
    variable unjudged
    variable period
    variable first_rise
    foreach step $unjudged {
        lassign $step ahead back
        set early [expr {$ahead - $back}]
        if {$early <= 0} {
            error "bench: the shim reported a step back from $ahead s to $back s, which is no step back"
        }
        # the digital clock has an edge every half period from first_rise on
        set edge [expr {$first_rise + ceil(($back - $first_rise) / ($period / 2)) * ($period / 2)}]
        # within the shim's tick of 1 ps of either end counts as at that end
        if {$edge > $back + 1e-12 && $edge < $ahead - 1e-12} {
            error "bench: the logic's clock edge at $edge s fell between the circuit's $back s and the logic's $ahead s"
        }
        foreach time $inputs {
            if {$time > $back + 1e-12 && $time < $ahead - 1e-12} {
                error "bench: an input of the logic changed at $time s, between the circuit's $back s and the logic's $ahead s"
            }
        }
        puts [format "bench: the circuit stepped back from %.4f us to %.4f us behind the logic; no input of the logic changed between, and its outputs came at most %.1f ns early" \
            [expr {$ahead * 1e6}] [expr {$back * 1e6}] [expr {$early * 1e9}]]
    }
    set count [llength $unjudged]
    set unjudged {}
    return $count
}

# Times at which the logic's inputs RST_N, BS and CMP cross its threshold
proc bench::logic_inputs {record vdd} {
    set times [measure::column $record time]
    set result {}
    foreach node {v(rst_n) v(bs) v(cmp)} {
        foreach direction {rise fall} {
            lappend result {*}[measure::crossings $times [measure::column $record $node] [expr {$vdd / 2}] $direction]
        }
    }
    return $result
}

proc bench::cpu_seconds {log} {
    if {![regexp -line {^ngspice cpu ([0-9.]+) ([0-9.]+)$} $log -> user system]} {
        error "bench: no CPU time in the ngspice log"
    }
    return [expr {$user + $system}]
}

# CPU seconds of this process and every child it has waited for, which
# counts each ngspice, Icarus and vvp run of the bench
proc bench::process_cpu {} {
    set path /proc/self/stat
    if {![file readable $path]} {
        error "bench: $path cannot be read, so the bench's CPU cannot be counted"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # the fields after the command name, which holds no closing parenthesis
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks [lrange $fields 11 14]
    foreach value $ticks {
        if {![string is entier -strict $value]} {
            error "bench: $path holds '$value' where a CPU count belongs"
        }
    }
    return [expr {[tcl::mathop::+ {*}$ticks] / double([exec getconf CLK_TCK])}]
}

# Control lines that write vectors against time, one column each, to path
proc bench::write_record {path vectors} {
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=9\nwrdata $path [join $vectors]\n"
}

# Final trim code with the half step, from the TRIM and TRIMH columns
proc bench::trim_code {record vdd} {
    set code 0.0
    foreach bit {0 1 2 3 4} {
        if {[lindex [measure::column $record v(trim$bit)] end] > $vdd / 2} {
            set code [expr {$code + (1 << $bit)}]
        }
    }
    if {[lindex [measure::column $record v(trimh)] end] > $vdd / 2} {
        set code [expr {$code + 0.5}]
    }
    return $code
}

# Temperatures of the analyses in an ngspice log, in the order they ran
proc bench::analysis_temperatures {log} {
    return [lmap {line temperature} \
        [regexp -all -inline -line {^Doing analysis at TEMP = ([0-9.eE+-]+)} $log] {set temperature}]
}

# ----------------------------------------------------------------------------
# Start-up search
# ----------------------------------------------------------------------------
# The first decision is taken at rising edge 32 after release and DONE rises
# at edge 112. In mode reset the search runs a second time after the output
# has been driven to negative full scale (BS held low, so every tap is 0) for
# 16 us, and the analog clock runs from the first DONE on. At power-up it is
# held low, since the phases stay parked throughout. Returns the releases of
# RST_N (starts), the first analog clock edge (clock, empty when held), the
# ends of the windows before the first decision (pre_stop) and before the
# last DONE (post_stop), and the end of the run (stop).
proc bench::search_timeline {mode} {
    variable release
    variable period
    if {$mode ni {power_up reset}} {
        error "bench: search mode must be power_up or reset, not $mode"
    }
    set starts [list $release]
    set clock ""
    if {$mode eq "reset"} {
        lappend starts [expr {[edge $release 112] + 16e-6 + 0.1e-6}]
        set clock [expr {[edge $release 112] - 2 * $period}]
    }
    set search [lindex $starts end]
    set post_stop [edge $search 112]
    return [dict create starts $starts clock $clock pre_stop [edge $search 31] \
        post_stop $post_stop stop [expr {$post_stop + 0.2e-6}]]
}

# Summed P and N currents of each bench, names ip1 in1 ip2 in2 each with its
# terms. Each generator's current is read on its three switches, which carry
# it all.
proc bench::pair_sums {} {
    set switches [switch_models]
    set sums {}
    foreach bench {1 2} {
        foreach {side names} {p {xspa xspb xspv} n {xsna xsnb xsnv}} {
            set terms {}
            for {set k 0} {$k < 32} {incr k} {
                foreach name $names {
                    lappend terms [switch_current xs${bench}_$k $name $switches]
                }
            }
            lappend sums "i$side$bench" $terms
        }
    }
    return $sums
}

proc bench::pair_terms {sums} {
    set terms {}
    foreach {name parts} $sums {
        lappend terms {*}$parts
    }
    return $terms
}

# Control lines that form the sums, and the drop across R_F as rdrop
proc bench::pair_lets {sums} {
    set text ""
    foreach {name terms} $sums {
        append text "let $name = [join $terms { + }]\n"
    }
    append text "let rdrop = v(xdut.a) - v(outn)\n"
    return $text
}

# Whole-circuit deck of the search over a timeline, which writes the pair
# sums, rdrop and the logic's pins against time to record
proc bench::search_deck {title timeline vvp record} {
    variable first_rise
    variable period
    set sums [pair_sums]
    set deck [header $title]
    append deck "VBS BSS 0 0\n"
    append deck [reset_source [dict get $timeline starts]]
    append deck [clock_source [dict get $timeline clock] $first_rise $period]
    append deck ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\n"
    append deck [include benches/harness.sp]
    append deck ".option noinit klu\n.control\nset num_threads=1\n"
    set pins {v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trimh) v(rst_n) v(bs) v(cmp)}
    append deck "save [join [concat {v(outp) v(outn) v(xdut.a)} $pins [pair_terms $sums]]]\n"
    append deck "tran 1n [dict get $timeline stop] 0 200n\n"
    append deck [pair_lets $sums]
    append deck [write_record $record [concat {ip1 in1 ip2 in2 rdrop} $pins]]
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# DONE rises once for each search, the last time near the end of the last
proc bench::search_done {record timeline vdd} {
    variable period
    set starts [dict get $timeline starts]
    set post_stop [dict get $timeline post_stop]
    set done_seen [measure::crossings [measure::column $record time] \
        [measure::column $record v(done)] [expr {$vdd / 2}] rise]
    if {[llength $done_seen] != [llength $starts] || abs([lindex $done_seen end] - $post_stop) > $period} {
        error "bench: DONE rose at '$done_seen', expected [llength $starts] times, the last near $post_stop"
    }
}

# Imbalance of the worse bench in percent of its P current, from the pair
# sums over the window from start to stop. The second value is the net
# current into A through R_F, against the 0.8 V that full-scale current gives
# across R_F, so it sees TIA offset too.
proc bench::imbalance {record start stop} {
    set times [measure::column $record time]
    set worst 0.0
    foreach bench {1 2} {
        set p [expr {abs([measure::window_mean $times [measure::column $record ip$bench] $start $stop])}]
        set n [expr {abs([measure::window_mean $times [measure::column $record in$bench] $start $stop])}]
        if {$p < 32e-6 || $n < 32e-6} {
            error "bench: bench $bench carries P $p A and N $n A, not near 64 uA each"
        }
        set worst [expr {max($worst, abs(($p - $n) / $p) * 100.0)}]
    }
    set drop [measure::window_mean $times [measure::column $record rdrop] $start $stop]
    return [list $worst [expr {$drop / 0.8 * 100.0}]]
}

# ----------------------------------------------------------------------------
# Logic programs
# ----------------------------------------------------------------------------
# Passed and failed counts of a self-checking program, from its one closing
# line 'N passed, N failed', which must agree with its FAIL lines
proc bench::check_counts {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {\mpassed\M.*\mfailed\M} $line] && ![string match "FAIL *" $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "bench: the program printed no line 'N passed, N failed'"
    }
    if {[llength $lines] > 1} {
        error "bench: the program printed [llength $lines] count lines, one expected"
    }
    if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines 0] -> passed failed]} {
        error "bench: the count line '[lindex $lines 0]' is not 'N passed, N failed'"
    }
    set passed [scan $passed %d]
    set failed [scan $failed %d]
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $failed} {
        error "bench: the program printed $listed FAIL lines and a count of $failed failed"
    }
    if {$passed + $failed == 0} {
        error "bench: the program ran no check"
    }
    return [list $passed $failed]
}

# Unknown output bits and samples of the reset test, from its one line
# 'N unknown output bits in N samples'
proc bench::unknown_outputs {text} {
    set lines [regexp -all -inline -line {^.*\munknown output bits\M.*$} $text]
    if {[llength $lines] == 0} {
        error "bench: the reset test printed no line 'N unknown output bits in N samples'"
    }
    if {[llength $lines] > 1} {
        error "bench: the reset test printed [llength $lines] count lines, one expected"
    }
    if {![regexp {^(\d+) unknown output bits in (\d+) samples$} [lindex $lines 0] -> unknown samples]} {
        error "bench: the count line '[lindex $lines 0]' is not 'N unknown output bits in N samples'"
    }
    set unknown [scan $unknown %d]
    set samples [scan $samples %d]
    if {$samples == 0} {
        error "bench: the reset test took no sample"
    }
    return [list $unknown $samples]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc bench::figure {name value} {
    variable unjudged
    if {[llength $unjudged]} {
        error "bench: the logic ran ahead of the circuit [llength $unjudged] times in the last run and the bench has not judged it"
    }
    if {![string is double -strict $value]} {
        error "bench: figure $name is '$value', not a number"
    }
    puts [format "%s = %.6g" $name $value]
}

# ----------------------------------------------------------------------------
# Cost of a run
# ----------------------------------------------------------------------------
# Figures of ngspice's 'rusage all', the last report of each in the log
proc bench::rusage {log} {
    set result [dict create]
    foreach {key pattern} {
        iterations {Transient iterations = (\d+)}
        points     {Transient timepoints = (\d+)}
        rejected   {Rejected timepoints = (\d+)}
        size_mb    {Current ngspice program size = +([0-9.]+) MB}
        peak_mb    {Maximum ngspice program size = +([0-9.]+) MB}
    } {
        set found [regexp -all -inline -line $pattern $log]
        if {[llength $found] == 0} {
            error "bench: no '[lindex [split $pattern =] 0]' in the rusage report of the log"
        }
        dict set result $key [lindex $found end]
        dict set result first_$key [lindex $found 1]
    }
    return $result
}

# Time points of a record in the search, in each switching clock from done
# on, and in the 5 ns after each clock edge, with the level of the last ten
# clocks and the output difference before each decision of the search
proc bench::slice_figures {record log done_time} {
    variable period
    variable release
    set times [measure::column $record time]
    set stop [lindex $times end]
    set clocks [expr {int(($stop - $done_time) / $period + 1e-6)}]
    if {$clocks < 10} {
        error "bench: a slice needs ten switching clocks after DONE, the record holds $clocks"
    }
    set search 0
    set switching 0
    set near 0
    set switch_stop [expr {$done_time + $clocks * $period}]
    foreach t $times {
        if {$t < $done_time} {
            incr search
        } elseif {$t < $switch_stop} {
            incr switching
            set phase [expr {fmod($t - $done_time, $period / 2)}]
            if {$phase < 5e-9} {
                incr near
            }
        }
    }
    set usage [rusage $log]
    figure cpu_s [cpu_seconds $log]
    figure search_points $search
    figure clock_points [expr {double($switching) / $clocks}]
    figure edge_points [expr {double($near) / $clocks}]
    figure iterations_per_point [expr {double([dict get $usage iterations]) / [dict get $usage points]}]
    figure rejected_points [dict get $usage rejected]
    figure memory_before_mb [dict get $usage first_size_mb]
    figure memory_after_mb [dict get $usage size_mb]
    figure memory_peak_mb [dict get $usage peak_mb]
    set vdiff [measure::column $record vdiff]
    figure level_v [measure::window_mean $times $vdiff [expr {$switch_stop - 10 * $period}] $switch_stop]

    # decisions at rising edges 32, 48, 64, 80 and 96 after release, with
    # CMPCLK high from the edge before
    foreach slot {1 2 3 4 5} {
        set decide [edge $release [expr {16 * $slot + 16}]]
        set before [expr {$decide - $period}]
        figure decision${slot}_mv [expr {1e3 * [measure::window_mean $times $vdiff [expr {$before - $period}] $before]}]
    }
}
