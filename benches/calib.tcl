# ----------------------------------------------------------------------------
# calib.tcl  start-up search and residual P/N imbalance of each bench
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------
# The first decision is taken at rising edge 32 after release and DONE rises
# at edge 112. With the argument reset, the search runs a second time after
# the output has been driven to negative full scale (BS held low, so every tap
# is 0) for 16 us, and the analog clock runs from the first DONE on. At
# power-up it is held low, since the phases stay parked throughout.
set period     $bench::period
set first_rise $bench::first_rise
set release    $bench::release
set mode       [expr {$argc ? [lindex $argv 0] : "power_up"}]
if {$mode ni {power_up reset}} {
    error "calib: mode must be power_up or reset, not $mode"
}

set starts [list $release]
if {$mode eq "reset"} {
    lappend starts [expr {[bench::edge $release 112] + 16e-6 + 0.1e-6}]
}
set search [lindex $starts end]
set pre_stop   [bench::edge $search 31]
set post_stop  [bench::edge $search 112]
set stop_time  [expr {$post_stop + 0.2e-6}]
set span       2e-6

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set dir [bench::run_dir]
set vvp [bench::compile_logic $dir]

# Each generator's current is read on its three switches, which carry it all
set switches [bench::switch_models]
set sums {}
foreach bench {1 2} {
    foreach {side names} {p {xspa xspb xspv} n {xsna xsnb xsnv}} {
        set terms {}
        for {set k 0} {$k < 32} {incr k} {
            foreach name $names {
                lappend terms [bench::switch_current xs${bench}_$k $name $switches]
            }
        }
        lappend sums "i$side$bench" $terms
    }
}

set deck [bench::header "esstilt calibration bench, $mode"]
append deck "VBS BSS 0 0\n"
append deck [bench::reset_source $starts]
if {$mode eq "reset"} {
    append deck [bench::clock_source [expr {[bench::edge $release 112] - 2 * $period}] $first_rise $period]
} else {
    append deck [bench::clock_source "" $first_rise $period]
}
append deck ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\n"
append deck [bench::include benches/harness.sp]
append deck ".option noinit klu\n.control\nset num_threads=1\n"
set saves [list v(outp) v(outn) v(xdut.a) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trimh) v(rst_n) v(bs) v(cmp)]
foreach {name terms} $sums {
    lappend saves {*}$terms
}
append deck "save [join $saves]\n"
append deck "tran 1n $stop_time 0 200n\n"
foreach {name terms} $sums {
    append deck "let $name = [join $terms { + }]\n"
}
append deck "let rdrop = v(xdut.a) - v(outn)\n"
append deck [bench::write_record $dir/record.txt \
    {ip1 in1 ip2 in2 rdrop v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trimh) v(rst_n) v(bs) v(cmp)}]
append deck "quit\n.endc\n.end\n"

bench::run_ngspice $dir calib $deck

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set record [measure::read_table $dir/record.txt]
set times  [measure::column $record time]
set vdd    [bench::env_number SIGNOFF_VDD]
bench::judge_reversals [bench::logic_inputs $record $vdd]

# DONE rises once for each search, the last time near the end of the record
set done_seen [measure::crossings $times [measure::column $record v(done)] [expr {$vdd / 2}] rise]
if {[llength $done_seen] != [llength $starts] || abs([lindex $done_seen end] - $post_stop) > $period} {
    error "calib: DONE rose at '$done_seen', expected [llength $starts] times, the last near $post_stop"
}

# Imbalance of bench b in percent of its P current, from the pair currents.
# The summed figure is the net current into A through R_F, against the
# 0.8 V that full-scale current gives across R_F, so it sees TIA offset too.
proc imbalance {record times stop} {
    global span
    set worst 0.0
    foreach bench {1 2} {
        set p [expr {abs([measure::window_mean $times [measure::column $record ip$bench] [expr {$stop - $span}] $stop])}]
        set n [expr {abs([measure::window_mean $times [measure::column $record in$bench] [expr {$stop - $span}] $stop])}]
        if {$p < 32e-6 || $n < 32e-6} {
            error "calib: bench $bench carries P $p A and N $n A, not near 64 uA each"
        }
        set worst [expr {max($worst, abs(($p - $n) / $p) * 100.0)}]
    }
    set drop [measure::window_mean $times [measure::column $record rdrop] [expr {$stop - $span}] $stop]
    return [list $worst [expr {$drop / 0.8 * 100.0}]]
}

lassign [imbalance $record $times $pre_stop] pre pre_sum
lassign [imbalance $record $times $post_stop] post post_sum

bench::figure pre_pct $pre
bench::figure post_pct $post
bench::figure pre_sum_pct $pre_sum
bench::figure post_sum_pct $post_sum
bench::figure trim_code [bench::trim_code $record $vdd]
