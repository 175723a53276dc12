# ----------------------------------------------------------------------------
# noise.tcl  static noise at full scale and midscale, checked operating point
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# Each variant is two runs of benches/noise.sp, one copy of the circuit in
# memory at a time. The first settles the circuit from a supply ramp with
# CLK low, so that the delivering latches take their taps while transparent,
# and then raises CLK and writes the analog nodes and the latches as
# nodesets. The second finds the operating point from those nodesets at the
# same corner and runs .noise.
#
# A latch at the wrong level or at mid-rail gives a quiet but wrong circuit,
# so no figure is printed unless the operating point is the intended one:
#   full scale: OUTP - OUTN within 16 mV of R_F times the delivering bench's
#               summed P and N currents
#   midscale:   OUTP - OUTN within 16 mV of 0
#   both:       the current into A less the current into B within 2.56 uA
#               (1% of full scale) of the taps' signed sum of P and N, since
#               a tap at 1 sends P into A and draws N out of B
#   both:       I_REF within 1% of V(VREF) / R_REF, with V(VREF) at the
#               bias block's input and R_REF as the voltage across it over
#               its current
set dir [bench::run_dir]
set root $bench::root

set channel [open [file join $root benches noise.sp] r]
set template [read $channel]
close $channel
set include ".include ../circuits/esstilt.sp"
if {[string first $include $template] < 0} {
    error "noise: benches/noise.sp does not include the top level as expected"
}
set body [string range $template [expr {[string first \n $template] + 1}] end]
set body [string range $body 0 [expr {[string last ".end" $body] - 1}]]
set body [string map [list $include ".include [file join $root circuits esstilt.sp]"] $body]

set switches [bench::switch_models]

# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
proc settle_deck {body title mid dir variant} {
    set deck "$title\n"
    append deck ".include [bench::env_path SIGNOFF_HEADER]\n"
    append deck ".include [bench::env_path SIGNOFF_NETLIST]\n"
    append deck ".param mid=$mid\n"
    foreach {old new} {
        "VDD    VDD   0     {vdd}"
        "VDD    VDD   0     pwl(0 0 10u {vdd})"
        "VHI    HI    0     {vdd}"
        "VHI    HI    0     pwl(0 0 10u {vdd})"
        "VODD   ODD   0     {vdd * (1 - mid)}"
        "VODD   ODD   0     pwl(0 0 10u {vdd * (1 - mid)})"
        "RCLK   HI    CLK   1k"
        "VCLKS  CLKS  0     pwl(0 0 12u 0 12.001u {vdd})\nRCLK   CLKS  CLK   1k"
        ".option sparse"
        ".option klu bypass=1"
    } {
        set start [string first $old $body]
        if {$start < 0} {
            error "noise: '$old' not found in benches/noise.sp"
        }
        set body [string replace $body $start [expr {$start + [string length $old] - 1}] $new]
    }
    append deck $body
    append deck ".control\nset num_threads=1\n"
    append deck "tran 10n 40u 39.9u 50n uic\n"
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append deck "wrdata [file join $dir settle_$variant.txt] all\nquit\n.endc\n.end\n"
    return $deck
}

# Every node voltage at the end of the settling run becomes a nodeset, so
# that Newton starts from the settled circuit. Nodesets on the analog nodes
# and the delivering latches alone left Newton to find the decode, phase and
# trim logic from zero; at ff, 1.71 V and 0 C it failed, and gmin stepping
# then moved part of the latches. CLKS drives CLK in the settling run only.
proc write_nodesets {record path} {
    set written 0
    set channel [open $path w]
    puts $channel "* nodesets from the settling run, made by benches/noise.tcl"
    foreach name [lsort [dict keys $record]] {
        # node voltages only: no time, branch currents or device-internal nodes
        if {$name eq "time" || $name eq "clks" || [string match *#* $name] || [string match i(* $name]} {
            continue
        }
        set node [expr {[regexp {^v\((.*)\)$} $name -> inner] ? $inner : $name}]
        puts $channel [format ".nodeset v(%s)=%.10g" $node [lindex [dict get $record $name] end]]
        incr written
    }
    close $channel
    return $written
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
set results [dict create]
foreach variant {fs mid} mid {0 1} {
    set log [bench::run_ngspice $dir settle_$variant \
        [settle_deck $body "esstilt noise bench settling, $variant" $mid $dir $variant]]
    set count [write_nodesets [measure::read_table [file join $dir settle_$variant.txt]] \
        [file join $dir nodeset_$variant.sp]]
    if {$count < 1000} {
        error "noise: only $count nodes in the $variant settling record"
    }

    set deck [bench::header "esstilt noise bench, $variant"]
    set deck [string map [list [bench::include circuits/esstilt.sp] ""] $deck]
    append deck ".param mid=$mid\n"
    append deck $body
    append deck ".include [file join $dir nodeset_$variant.sp]\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let op_vdiff = v(outp) - v(outn)\n"
    append deck "let op_iref = @r.xdut.xbias.xrref0.x0.rbody\[i\] * 1e6\n"
    append deck "let op_rf = abs((v(xdut.a) - v(outn)) / @r.xdut.xtia.xrfa.x0.rbody\[i\])\n"
    append deck "let op_va = v(xdut.a)\nlet op_vb = v(xdut.b)\n"
    append deck "let op_vref = v(vref)\n"
    append deck "let op_rref = (v(xdut.xbias.fb) - v(vss)) / @r.xdut.xbias.xrref0.x0.rbody\[i\]\n"
    set op_names {op_vdiff op_iref op_rf op_va op_vb op_vref op_rref}
    set names $op_names
    for {set k 0} {$k < 32} {incr k} {
        set cell xs1_$k
        foreach name {xspa xspb xspv xsna xsnb xsnv} {
            append deck "let i_${name}_$k = abs([bench::switch_current $cell $name $switches])\n"
            lappend names i_${name}_$k
        }
    }
    set values_path [file join $dir op_$variant.txt]
    append deck "print $op_names > $values_path\n"
    foreach {a b c d e f} [lrange $names [llength $op_names] end] {
        append deck "print $a $b $c $d $e $f >> $values_path\n"
    }
    append deck "noise v(outp,outn) VREFS dec 25 1 100k\nsetplot noise1\n"
    append deck [bench::write_record [file join $dir noise_$variant.txt] onoise_spectrum]
    append deck "quit\n.endc\n.end\n"
    set log [bench::run_ngspice $dir noise_$variant $deck]

    set channel [open $values_path r]
    set printed [read $channel]
    close $channel
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $printed -> value] || ![string is double -strict $value]} {
            error "noise: no operating-point value $name in the $variant log"
        }
        dict set values $name $value
    }

    # signed tap sum against the current that reaches each input
    set tap_sum 0.0
    set delivered 0.0
    set steered 0.0
    for {set k 0} {$k < 32} {incr k} {
        set sign [expr {$mid && $k % 2 ? -1.0 : 1.0}]
        set pair 0.0
        foreach name {xspa xspb xspv xsna xsnb xsnv} {
            set pair [expr {$pair + [dict get $values i_${name}_$k]}]
        }
        set tap_sum [expr {$tap_sum + $sign * $pair}]
        set delivered [expr {$delivered + $pair}]
        set steered [expr {$steered + [dict get $values i_xspa_$k] - [dict get $values i_xsna_$k] \
            - [dict get $values i_xspb_$k] + [dict get $values i_xsnb_$k]}]
    }
    set vdiff [dict get $values op_vdiff]
    set iref  [dict get $values op_iref]
    set rf    [dict get $values op_rf]
    set iref_expected [expr {1e6 * [dict get $values op_vref] / [dict get $values op_rref]}]
    if {$mid} {
        set target 0.0
    } else {
        set target [expr {$rf * $tap_sum}]
    }
    puts [format "noise: %s op OUTP - OUTN %.5f V, target %.5f V, R_F %.1f Ohm, tap sum %.3f uA, steered %.3f uA, delivered %.3f uA, I_REF %.3f uA, V(VREF) / R_REF %.3f uA" \
        $variant $vdiff $target $rf [expr {$tap_sum * 1e6}] [expr {$steered * 1e6}] [expr {$delivered * 1e6}] $iref $iref_expected]
    if {abs($vdiff - $target) > 0.016 || abs($steered - $tap_sum) > 2.56e-6 || abs($iref - $iref_expected) > 0.01 * $iref_expected} {
        error "noise: $variant operating point is off, so no figure is printed"
    }
    set record [measure::read_table [file join $dir noise_$variant.txt]]
    dict set results $variant uvrms [expr {1e6 * [measure::integrate_noise \
        [measure::column $record frequency] [measure::column $record onoise_spectrum] 10 50e3]}]
    dict set results $variant vdiff $vdiff
    dict set results $variant target $target
    dict set results $variant iref $iref
}

bench::figure fs_uvrms [dict get $results fs uvrms]
bench::figure mid_uvrms [dict get $results mid uvrms]
bench::figure op_vdiff_fs [dict get $results fs vdiff]
bench::figure op_target_fs [dict get $results fs target]
bench::figure op_vdiff_mid [dict get $results mid vdiff]
bench::figure op_iref_ua [dict get $results fs iref]
