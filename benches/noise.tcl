# ----------------------------------------------------------------------------
# noise.tcl  static noise at full scale and midscale, checked operating point
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# Each variant is one run of benches/noise.sp, so that only one copy of the
# circuit is in memory. A latch left at the wrong value or a bias at zero
# current gives a quiet but wrong circuit, so no figure is printed unless both
# operating points are the intended ones: OUTP - OUTN at 0.8 V within 2% at
# full scale and 0 within 16 mV at midscale, and I_REF at 10 uA within 20%.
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

set levels [dict create fs {0.8 0.016} mid {0.0 0.016}]
set results [dict create]
foreach variant {fs mid} mid {0 1} {
    set deck [bench::header "esstilt noise bench, $variant"]
    set deck [string map [list [bench::include circuits/esstilt.sp] ""] $deck]
    append deck ".param mid=$mid\n"
    append deck $body
    append deck [bench::include benches/noise_nodeset_$variant.sp]
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let op_vdiff = v(outp) - v(outn)\n"
    append deck "let op_iref = @r.xdut.xbias.xrref0.x0.rbody\[i\] * 1e6\n"
    append deck "echo \"op_vdiff = \$&op_vdiff\"\necho \"op_iref_ua = \$&op_iref\"\n"
    append deck "noise v(outp,outn) VREFS dec 25 1 100k\nsetplot noise1\n"
    append deck [bench::write_record [file join $dir noise_$variant.txt] onoise_spectrum]
    append deck "quit\n.endc\n.end\n"
    set log [bench::run_ngspice $dir noise_$variant $deck]

    foreach name {op_vdiff op_iref_ua} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "noise: no operating-point value $name in the $variant log"
        }
        dict set results $variant $name $value
    }
    lassign [dict get $levels $variant] target tolerance
    set vdiff [dict get $results $variant op_vdiff]
    set iref [dict get $results $variant op_iref_ua]
    if {abs($vdiff - $target) > $tolerance || abs($iref - 10.0) > 2.0} {
        error "noise: $variant operating point is off, OUTP - OUTN $vdiff V and I_REF $iref uA, so no figure is printed"
    }
    set record [measure::read_table [file join $dir noise_$variant.txt]]
    dict set results $variant uvrms [expr {1e6 * [measure::integrate_noise \
        [measure::column $record frequency] [measure::column $record onoise_spectrum] 10 50e3]}]
}

bench::figure fs_uvrms [dict get $results fs uvrms]
bench::figure mid_uvrms [dict get $results mid uvrms]
bench::figure op_vdiff_fs [dict get $results fs op_vdiff]
bench::figure op_vdiff_mid [dict get $results mid op_vdiff]
bench::figure op_iref_ua [dict get $results fs op_iref_ua]
