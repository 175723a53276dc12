# ----------------------------------------------------------------------------
# calib_hold.tcl  found trim code held at both temperature limits
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# Limits of the operating range
set limits    {cold 0 hot 85}
set span      2e-6

# A held code's imbalance still moved by a quarter of a percent between 16 us
# and 28 us of a 40 us hold at tt, long after the bias met its 1% band, so
# each hold runs 36 us and its last two windows must agree within settled, in
# percent.
set hold_stop 36e-6
set settled   0.02

set timeline  [bench::search_timeline power_up]
set post_stop [dict get $timeline post_stop]
set vdd       [bench::env_number SIGNOFF_VDD]
set corner_temperature [bench::env_number SIGNOFF_TEMP]
set dir       [bench::run_dir]

# Every analysis must have run at the temperature meant for it. ngspice reads
# a temperature at the start of an analysis only, and keeps the old one
# without a word when it is given before a resume.
proc check_temperatures {log expected what} {
    set found [bench::analysis_temperatures $log]
    if {[llength $found] != [llength $expected]} {
        error "calib_hold: the $what run made [llength $found] analyses, expected [llength $expected]"
    }
    foreach temperature $found wanted $expected {
        if {abs($temperature - $wanted) > 1e-6} {
            error "calib_hold: the $what run analysed at $temperature C, not at $wanted C"
        }
    }
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
set vvp [bench::compile_logic $dir]
set log [bench::run_ngspice $dir search \
    [bench::search_deck "esstilt calibration bench, power_up" $timeline $vvp $dir/record.txt]]
check_temperatures $log [list $corner_temperature] search
set search_cpu [bench::cpu_seconds $log]

set record [measure::read_table $dir/record.txt]
bench::judge_reversals [bench::logic_inputs $record $vdd]
bench::search_done $record $timeline $vdd
set code [bench::trim_code $record $vdd]
set residue [lindex [bench::imbalance $record [expr {$post_stop - $span}] $post_stop] 0]

# ----------------------------------------------------------------------------
# Held code
# ----------------------------------------------------------------------------
# CAL high steers every generator of both benches to A. CLK, CMPCLK and the
# taps stay low as in the search, so the latches settle as they did there.
set sums [bench::pair_sums]
set deck [bench::header "esstilt calibration hold bench, code $code"]
append deck "VBS BSS 0 0\nVRST RSTS 0 0\n"
append deck [bench::clock_source "" $bench::first_rise $bench::period]
append deck [bench::include benches/harness_supply.sp]
foreach bench {1 2} {
    for {set k 0} {$k < 32} {incr k} {
        append deck "VT${bench}_$k ST${bench}_$k 0 0\n"
    }
}
set whole [expr {int($code)}]
foreach bit {0 1 2 3 4} {
    append deck "VTRIM$bit STRIM$bit 0 [expr {$whole >> $bit & 1 ? "{vdd}" : 0}]\n"
}
append deck "VTRIMH STRIMH 0 [expr {$code != $whole ? "{vdd}" : 0}]\n"
append deck "VCAL SCAL 0 {vdd}\nVCMPCLK SCMPCLK 0 0\nVDONE SDONE 0 0\n"
append deck [bench::include benches/harness_circuit.sp]
append deck ".option noinit klu\n.control\nset num_threads=1\n"
set pins {v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trimh) v(cal)}
append deck "save [join [concat {v(outp) v(outn) v(xdut.a)} $pins [bench::pair_terms $sums]]]\n"
foreach {name temperature} $limits {
    append deck "option temp=$temperature\n"
    append deck "tran 1n $hold_stop 0 200n\n"
    append deck [bench::pair_lets $sums]
    append deck [bench::write_record $dir/hold_$name.txt [concat {ip1 in1 ip2 in2 rdrop} $pins]]
}
append deck "quit\n.endc\n.end\n"

set log [bench::run_ngspice $dir hold $deck]
check_temperatures $log [dict values $limits] hold
set hold_cpu [bench::cpu_seconds $log]

# The last window must agree with the one before it, or the bias is still
# moving and the run is too short
set held [dict create]
foreach name [dict keys $limits] {
    set record [measure::read_table $dir/hold_$name.txt]
    if {[bench::trim_code $record $vdd] != $code || [lindex [measure::column $record v(cal)] end] < $vdd / 2} {
        error "calib_hold: the $name run did not hold code $code with CAL high"
    }
    set last [lindex [bench::imbalance $record [expr {$hold_stop - $span}] $hold_stop] 0]
    set before [lindex [bench::imbalance $record [expr {$hold_stop - 2 * $span}] [expr {$hold_stop - $span}]] 0]
    if {abs($last - $before) > $settled} {
        error [format "calib_hold: the %s imbalance moved from %.4f%% to %.4f%% over the last two windows" \
            $name $before $last]
    }
    dict set held $name $last
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
bench::figure hold_pct [tcl::mathfunc::max {*}[dict values $held]]
bench::figure hold_cold_pct [dict get $held cold]
bench::figure hold_hot_pct [dict get $held hot]
bench::figure residue_pct $residue
bench::figure trim_code $code
bench::figure search_cpu_s $search_cpu
bench::figure hold_cpu_s $hold_cpu
