# ----------------------------------------------------------------------------
# startup.tcl  bias and amplifier start-up in a 10 us supply ramp
# ----------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# RST_N stays low, so CAL holds every generator on A and the output rests
# near zero. I_REF is read as the voltage across R_REF, which must stay within
# 1% of its final value, and each of the output difference and common mode
# within 1% of full scale (16 mV). The final levels must then be those of the
# operating point, since an amplifier resting with both outputs at VSS also
# stops moving.
set stop_time 29.5e-6
set final_span 1e-6

set dir [bench::run_dir]
set vvp [bench::compile_logic $dir]

set deck [bench::header "esstilt start-up bench"]
append deck "VBS BSS 0 0\n"
append deck [bench::clock_source "" $bench::first_rise $bench::period]
append deck [bench::reset_source [list 40e-6]]
append deck ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\n"
append deck [bench::include benches/harness.sp]
append deck ".option noinit klu\n.control\nset num_threads=1\n"
append deck "save v(outp) v(outn) v(xdut.xbias.fb) v(rst_n) v(bs) v(cmp)\n"
append deck "tran 1n $stop_time 0 200n\n"
append deck "let vdiff = v(outp) - v(outn)\n"
append deck "let vcm = (v(outp) + v(outn)) / 2\n"
append deck "let vrref = v(xdut.xbias.fb)\n"
append deck [bench::write_record $dir/record.txt {vdiff vcm vrref v(rst_n) v(bs) v(cmp)}]
append deck "quit\n.endc\n.end\n"

bench::run_ngspice $dir startup $deck

set record [measure::read_table $dir/record.txt]
set times  [measure::column $record time]
bench::judge_reversals [bench::logic_inputs $record [bench::env_number SIGNOFF_VDD]]
set start  [expr {$stop_time - $final_span}]
set finals [dict create]
set latest 0.0
foreach {name band} {vrref 0.01 vdiff 0.016 vcm 0.016} {
    set values [measure::column $record $name]
    set final [measure::window_mean $times $values $start $stop_time]
    dict set finals $name $final
    if {$name eq "vrref"} {
        set band [expr {$band * $final}]
    }
    set latest [expr {max($latest, [measure::last_outside $times $values $final $band])}]
}
if {$latest > $start} {
    error "startup: still moving in the last microsecond of the record"
}

# V_REF of the harness
set vdd [bench::env_number SIGNOFF_VDD]
measure::startup_levels $vdd [dict get $finals vcm] [dict get $finals vdiff] \
    [dict get $finals vrref] 0.5

bench::figure settle_us [expr {$latest * 1e6}]
bench::figure vcm_error_mv [expr {([dict get $finals vcm] - $vdd / 2) * 1e3}]
bench::figure vdiff_mv [expr {[dict get $finals vdiff] * 1e3}]
bench::figure vrref_v [dict get $finals vrref]
