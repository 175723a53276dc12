# ----------------------------------------------------------------------------
# blocks.tcl  block runs that give the model its parameters
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval blocks {
    variable pairs 32

    # trim states of the weight runs, as code and TRIMH
    variable trim_states {
        c16 16 0
        c0  0  0
        b0  1  0
        b1  2  0
        b2  4  0
        b3  8  0
        h   0  1
    }

    # noise fit band
    variable fit_low  10.0
    variable fit_high 50e3

    # comparator search, as in the comparator bench
    variable cmp_bracket 0.02
    variable cmp_steps   11

    # Clock of the activation run, 5 MHz with the first rising edge at 60 ns.
    # The delay is set by the phase edges and the drains, which settle well
    # within a 100 ns half period, and a 2 MHz run of the same circuit took
    # over five minutes of CPU.
    variable period     200e-9
    variable first_rise 60e-9

    # copies of the mismatch runs
    variable array_copies      6
    variable tia_copies        10
    variable comparator_copies 10
}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
proc blocks::head {title header} {
    set text "$title\n"
    append text ".include $header\n"
    append text ".include [bench::env_path SIGNOFF_NETLIST]\n"
    return $text
}

proc blocks::supply {} {
    set text "VDD      vdd      0        {vdd}\n"
    append text "VSS      vss      0        0\n"
    append text "VMID     mid      0        {vdd/2}\n"
    append text "VREFS    vrefs    0        dc 0.5 ac 1\n"
    append text "RREF     vrefs    vref     1k\n"
    return $text
}

# Trim lines through 1 kOhm from sources that the control section alters
proc blocks::trim_drive {} {
    set text ""
    foreach bit {0 1 2 3 4 h} {
        set level [expr {$bit eq "4" ? "{vdd}" : 0}]
        append text [format "VTRIM%-2s tsrc%-3s 0        dc %s\n" $bit $bit $level]
        append text [format "RTRIM%-2s tsrc%-3s trim%-3s 1k\n" $bit $bit $bit]
    }
    return $text
}

# Control lines that set the trim sources to a code and TRIMH
proc blocks::trim_alter {code half vdd} {
    set text ""
    foreach bit {0 1 2 3 4} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        append text "alter vtrim$bit dc=$level\n"
    }
    append text "alter vtrimh dc=[expr {$half ? $vdd : 0}]\n"
    return $text
}

# Bias, trim DAC and gen_array instances of one copy, every drain held at
# half the supply by its own sensing source. The sources of copy c are
# vp_c_b_k (P current out of the drain) and vn_c_b_k (N current into it).
proc blocks::array_copy {copy benches} {
    variable pairs
    set c $copy
    set text "* copy $c\n"
    append text "XBIAS_$c vdd vss vref vbp_$c vbp_$c vcp_$c vbn_$c vcn_$c itia_$c bias\n"
    append text "XTRIM_$c vdd vss trim0 trim1 trim2 trim3 trim4 trimh vbp_$c vbn_$c trim_dac\n"
    append text "* bias diode in place of the amplifier, 10 uA\n"
    append text "XTIAD_$c itia_$c itia_$c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58\n"
    foreach b $benches {
        set ports {}
        for {set k 0} {$k < $pairs} {incr k} {
            lappend ports p_${c}_${b}_$k
        }
        for {set k 0} {$k < $pairs} {incr k} {
            lappend ports n_${c}_${b}_$k
        }
        append text "XGEN_${c}_$b vdd vss vbp_$c vcp_$c vbn_$c vcn_$c [join $ports]\n+ gen_array\n"
        for {set k 0} {$k < $pairs} {incr k} {
            append text "vp_${c}_${b}_$k p_${c}_${b}_$k mid 0\n"
            append text "vn_${c}_${b}_$k mid n_${c}_${b}_$k 0\n"
        }
    }
    return $text
}

# TIA on its own bias block, the VCM block and the loads of the whole-circuit
# harness. The trim DAC is left out, since it moves only VBN, which the
# amplifier's reference does not use.
proc blocks::tia_subcircuit {} {
    set text ".subckt tia_bench VDD VSS VREF A B OUTP OUTN\n"
    append text "XBIAS VDD VSS VREF VBP VBP VCP VBN VCN ITIA bias\n"
    append text "XVCM  VDD VSS VCM vcm\n"
    append text "XTIA  VDD VSS VCM ITIA A B OUTP OUTN OUTP OUTN CMLOOP CMLOOP tia\n"
    append text "* switch and bus capacitance on each input, as in the loop bench\n"
    append text "CA    A    VSS  5p\n"
    append text "CB    B    VSS  5p\n"
    append text "CLP   OUTP VSS  5p\n"
    append text "RLP   OUTP VSS  100k\n"
    append text "CLN   OUTN VSS  5p\n"
    append text "RLN   OUTN VSS  100k\n"
    append text ".ends tia_bench\n"
    return $text
}

# One TIA copy with its input currents, into A and out of B
proc blocks::tia_copy {copy {subcircuit tia_bench}} {
    set c $copy
    set text "XT_$c vdd vss vref a_$c b_$c outp_$c outn_$c $subcircuit\n"
    append text "IA_$c 0 a_$c dc 0 ac 1\n"
    append text "IB_$c b_$c 0 dc 0 ac 1\n"
    return $text
}

# The bias loop holds V(FB) at V_REF only as well as Newton converges, and
# the default reltol of 1e-3 left I_REF 0.15 % from run to run, as large as
# the mismatch being measured. At 1e-5 and below the amplifier's operating
# points failed gmin and source stepping and ended in transient ones.
proc blocks::tight_options {} {
    return ".option reltol=1e-4\n"
}

# An operating point that Newton could not find becomes a transient one
# without an error, and the amplifier's then read its transimpedance 0.14 %
# low, so such a run fails.
proc blocks::run {dir name deck} {
    set log [bench::run_ngspice $dir $name $deck]
    if {[regexp -line {^.*Transient op started.*$} $log]} {
        error "blocks: ngspice fell back to a transient operating point in [file join $dir $name.log]"
    }
    return $log
}

proc blocks::print_lines {path names} {
    set text ""
    set redirect >
    foreach {a b c d e f} $names {
        append text "print [string trim "$a $b $c $d $e $f"] $redirect $path\n"
        set redirect >>
    }
    return $text
}

# Values printed as 'name = value' by print_lines
proc blocks::read_values {path names} {
    return [measure::named_values $path $names]
}

# Control lines after a noise analysis, which leaves its integrated plot
# current and its density plot just before it. ngspice numbers plots by one
# count over all analyses, so neither can be named in advance.
proc blocks::noise_plots {stem} {
    set text "set integrated = \$curplot\nsetplot previous\n"
    append text [bench::write_record $stem.txt onoise_spectrum]
    append text "setplot \$integrated\n"
    append text "print all > $stem.contributions\n"
    return $text
}

proc blocks::spectrum {path column} {
    set table [measure::read_table $path]
    return [list [measure::column $table frequency] [measure::column $table $column]]
}

# Integrated contributions of the last noise analysis, which must hold the
# kit's poly resistors among its sources
proc blocks::poly_contributions {path} {
    if {![file exists $path]} {
        error "blocks: no noise contributions $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total 0.0
    set count 0
    foreach {line value} [regexp -all -inline -line {^onoise_total_r\.\S*rbody = (\S+)\s*$} $text] {
        set total [expr {$total + $value * $value}]
        incr count
    }
    if {$count == 0 || !($total > 0)} {
        error "blocks: no poly resistor among the noise contributions of $path"
    }
    return [list $count [expr {sqrt($total)}]]
}

# ----------------------------------------------------------------------------
# Calculations
# ----------------------------------------------------------------------------
proc blocks::mean {values} {
    if {[llength $values] == 0} {
        error "blocks: mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation
proc blocks::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "blocks: a sigma needs two values, got $count"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc blocks::relative_sigma {values} {
    set mean [mean $values]
    if {$mean == 0} {
        error "blocks: relative sigma of values with zero mean"
    }
    return [expr {[sigma $values] / abs($mean)}]
}

# Unit to unit relative sigma within each copy, pooled over copies, each
# copy's own mean taken out
proc blocks::unit_sigma {copies} {
    set sum 0.0
    set freedom 0
    foreach units $copies {
        if {[llength $units] < 2} {
            error "blocks: a copy of fewer than two units"
        }
        set mean [mean $units]
        foreach unit $units {
            set sum [expr {$sum + ($unit / $mean - 1.0) ** 2}]
        }
        incr freedom [expr {[llength $units] - 1}]
    }
    return [expr {sqrt($sum / $freedom)}]
}

# Relative sigma of the die-wide N/P ratio over copies, less what the units'
# own sigmas give to a ratio of means, never negative
proc blocks::ratio_sigma {p_copies n_copies sigma_p sigma_n} {
    if {[llength $p_copies] != [llength $n_copies]} {
        error "blocks: [llength $p_copies] P copies against [llength $n_copies] N copies"
    }
    set ratios {}
    set units [llength [lindex $p_copies 0]]
    foreach p $p_copies n $n_copies {
        lappend ratios [expr {[mean $n] / [mean $p]}]
    }
    set total [expr {[relative_sigma $ratios] ** 2}]
    set own [expr {($sigma_p ** 2 + $sigma_n ** 2) / $units}]
    return [expr {sqrt(max(0.0, $total - $own))}]
}

# Trim weights from the summed N currents of each trim state, relative to
# the sum at code 16, so that f(code, h) = 1 + sum of code_i w_i + h w_h - w_4
proc blocks::trim_weights {sums} {
    foreach state {c16 c0 b0 b1 b2 b3 h} {
        if {![dict exists $sums $state] || ![string is double -strict [dict get $sums $state]]} {
            error "blocks: no N sum for trim state $state"
        }
    }
    set nominal [dict get $sums c16]
    set zero [dict get $sums c0]
    if {!($nominal > 0)} {
        error "blocks: N sum at code 16 is $nominal"
    }
    set weights [dict create]
    foreach bit {0 1 2 3} {
        dict set weights trim_w$bit [expr {([dict get $sums b$bit] - $zero) / $nominal}]
    }
    dict set weights trim_w4 [expr {($nominal - $zero) / $nominal}]
    dict set weights trim_wh [expr {([dict get $sums h] - $zero) / $nominal}]
    return $weights
}

# The pair's own density and the coherent full-scale bias density at each
# frequency, from one pair alone (u + c / 1024) and one bench at full scale
# (32 u + c)
proc blocks::separate_noise {one fullscale} {
    variable pairs
    if {[llength $one] != [llength $fullscale] || [llength $one] == 0} {
        error "blocks: noise of one pair and of full scale differ in length"
    }
    set share [expr {1.0 / ($pairs * $pairs)}]
    set own {}
    set coherent {}
    foreach s_one $one s_fs $fullscale {
        set c [expr {($s_fs - $pairs * $s_one) / (1.0 - $pairs * $share)}]
        lappend coherent $c
        lappend own [expr {$s_one - $c * $share}]
    }
    return [list $own $coherent]
}

# Fit of white x (1 + corner / f) to a power density over low to high by
# least squares of the relative error. Returns white, corner and the rms
# relative residual.
proc blocks::fit_flicker {frequencies density low high} {
    if {[llength $frequencies] != [llength $density]} {
        error "blocks: [llength $frequencies] frequencies against [llength $density] densities"
    }
    set s00 0.0
    set s01 0.0
    set s11 0.0
    set r0 0.0
    set r1 0.0
    set points {}
    foreach f $frequencies s $density {
        if {![string is double -strict $f] || ![string is double -strict $s]} {
            error "blocks: noise point '$f' '$s' is not a number"
        }
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} {
            continue
        }
        if {!($s > 0)} {
            error "blocks: noise density $s at $f Hz is not positive"
        }
        set weight [expr {1.0 / ($s * $s)}]
        set x [expr {1.0 / $f}]
        set s00 [expr {$s00 + $weight}]
        set s01 [expr {$s01 + $weight * $x}]
        set s11 [expr {$s11 + $weight * $x * $x}]
        set r0 [expr {$r0 + $weight * $s}]
        set r1 [expr {$r1 + $weight * $s * $x}]
        lappend points $f $s
    }
    if {[llength $points] < 8} {
        error "blocks: fewer than four noise points between $low and $high Hz"
    }
    set determinant [expr {$s00 * $s11 - $s01 * $s01}]
    if {$determinant <= 0} {
        error "blocks: noise fit is singular"
    }
    set white [expr {($r0 * $s11 - $r1 * $s01) / $determinant}]
    set slope [expr {($s00 * $r1 - $s01 * $r0) / $determinant}]
    if {!($white > 0)} {
        error "blocks: fitted white density $white is not positive"
    }
    # a corner within rounding of zero is a flat density
    set corner [expr {$slope / $white}]
    if {$corner < -1e-9 * $low} {
        error "blocks: fitted 1/f corner $corner Hz is negative"
    }
    set corner [expr {max(0.0, $corner)}]
    set sum 0.0
    foreach {f s} $points {
        set sum [expr {$sum + ($white * (1 + $corner / $f) / $s - 1) ** 2}]
    }
    return [list $white $corner [expr {sqrt($sum / ([llength $points] / 2))}]]
}

# -3 dB frequency of a magnitude response, from its first point on,
# interpolated in log frequency
proc blocks::corner_frequency {frequencies magnitudes} {
    set reference [lindex $magnitudes 0]
    if {!($reference > 0)} {
        error "blocks: transimpedance at the lowest frequency is $reference"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 >= $target && $m1 < $target} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set w [expr {($m0 - $target) / ($m0 - $m1)}]
            return [expr {$f0 * ($f1 / $f0) ** $w}]
        }
    }
    error "blocks: the transimpedance never falls 3 dB"
}

# Time from edge to the first crossing of half the final value, the final
# value being the mean over the window from final_start to final_stop
proc blocks::half_delay {times values edge final_start final_stop} {
    set final [measure::window_mean $times $values $final_start $final_stop]
    if {$final == 0} {
        error "blocks: final current is zero"
    }
    set scaled [lmap value $values {expr {$value / $final}}]
    foreach t [measure::crossings $times $scaled 0.5 rise] {
        if {$t > $edge && $t < $final_start} {
            return [list [expr {$t - $edge}] $final]
        }
    }
    error "blocks: the current never reaches half of $final between $edge and $final_start"
}

# ----------------------------------------------------------------------------
# Header with mismatch
# ----------------------------------------------------------------------------
proc blocks::mismatch_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "blocks: mismatch seed '$seed' is not a positive integer"
    }
    set switch {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$}
    set option {^\.option\s+seed\s*=\s*\S+\s*$}
    set lines [split $text \n]
    foreach pattern [list $switch $option] name {"the MC_MM_SWITCH=0 line" "the seed option"} {
        set found [lsearch -all -regexp -nocase $lines $pattern]
        if {[llength $found] != 1} {
            error "blocks: the header holds [llength $found] of $name, expected one"
        }
    }
    set result {}
    foreach line $lines {
        if {[regexp -nocase $switch $line]} {
            lappend result ".param MC_MM_SWITCH=1"
        } elseif {[regexp -nocase $option $line]} {
            lappend result ".option seed=$seed"
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

proc blocks::write_mismatch_header {dir seed} {
    set channel [open [bench::env_path SIGNOFF_HEADER] r]
    set text [read $channel]
    close $channel
    set path [file join $dir header_mismatch.spice]
    set channel [open $path w]
    puts -nonewline $channel [mismatch_header $text $seed]
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
proc blocks::parameter_names {} {
    variable pairs
    set names {}
    foreach prefix {ip in delay} {
        foreach b {1 2} {
            for {set k 0} {$k < $pairs} {incr k} {
                lappend names ${prefix}_${b}_$k
            }
        }
    }
    lappend names trim_w0 trim_w1 trim_w2 trim_w3 trim_w4 trim_wh rf tau tia_offset \
        cmp_threshold sigma_ip sigma_in sigma_ratio sigma_w0 sigma_w1 sigma_w2 sigma_w3 \
        sigma_w4 sigma_wh sigma_cmp sigma_tia noise_pair_white noise_pair_corner \
        noise_bias_white noise_bias_corner noise_tia_white noise_tia_corner
    return $names
}

# Groups named in omit are left out: spreads (the mismatch sigmas), which
# only drawn dies need, noise (the densities), which only a record with noise
# needs, and delays, without which the model's pairs switch at the edge
proc blocks::write_params {path parameters {omit {}}} {
    set patterns {spreads sigma_* noise noise_* delays delay_*}
    foreach group $omit {
        if {![dict exists $patterns $group]} {
            error "blocks: no parameter group '$group'"
        }
    }
    set text ""
    foreach name [parameter_names] {
        set left_out 0
        foreach group $omit {
            if {[string match [dict get $patterns $group] $name]} {
                set left_out 1
            }
        }
        if {$left_out} {
            continue
        }
        if {![dict exists $parameters $name]} {
            error "blocks: parameter $name is missing"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "blocks: parameter $name is '$value', not a number"
        }
        append text [format "%s %.10g\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# N sum of every copy in one trim state, from the operating point just run
proc blocks::trim_sums {dir name state copies benches} {
    variable pairs
    set text ""
    set names {}
    foreach c $copies {
        set terms {}
        foreach b $benches {
            for {set k 0} {$k < $pairs} {incr k} {
                lappend terms i(vn_${c}_${b}_$k)
            }
        }
        append text "let nsum_${state}_$c = [join $terms { + }]\n"
        lappend names nsum_${state}_$c
    }
    append text [print_lines [file join $dir $name.$state.values] $names]
    return $text
}

# Currents of every unit at code 16, the N sum of each copy in each trim
# state, and I_REF of each copy. With noise, also the densities of one pair
# alone and of bench 1 at full scale as the TIA would see them, each through
# noiseless current-controlled sources of 1 Ohm.
proc blocks::array_run {dir name header copies benches noise} {
    variable pairs
    variable trim_states
    variable fit_low
    variable fit_high
    set vdd [bench::env_number SIGNOFF_VDD]
    set deck [head "esstilt model block run, generator arrays" $header]
    append deck [supply]
    append deck [trim_drive]
    foreach c $copies {
        append deck [array_copy $c $benches]
    }
    if {$noise} {
        set c [lindex $copies 0]
        set b [lindex $benches 0]
        append deck "* one pair, P into A and N out of B\n"
        append deck "HPAIRP opair  opairn vp_${c}_${b}_0 1\n"
        append deck "HPAIRN opairn 0      vn_${c}_${b}_0 1\n"
        append deck "* the bench at full scale\n"
        set node ofs
        for {set k 0} {$k < $pairs} {incr k} {
            set next [expr {$k == $pairs - 1 ? 0 : "ofs_n_$k"}]
            append deck "HFSP_$k $node ofs_p_$k vp_${c}_${b}_$k 1\n"
            append deck "HFSN_$k ofs_p_$k $next vn_${c}_${b}_$k 1\n"
            set node $next
        }
        append deck ".option sparse\n"
    } else {
        append deck ".option klu\n"
    }
    append deck [tight_options]
    append deck ".control\n"

    set values_path [file join $dir $name.values]
    set names {}
    set lets ""
    foreach c $copies {
        lappend names iref_$c
        append lets "let iref_$c = @r.xbias_$c.xrref0.x0.rbody\[i\]\n"
        append lets "let vrref_$c = v(xbias_$c.fb)\n"
        lappend names vrref_$c
        foreach b $benches {
            for {set k 0} {$k < $pairs} {incr k} {
                append lets "let ip_${c}_${b}_$k = i(vp_${c}_${b}_$k)\n"
                append lets "let in_${c}_${b}_$k = i(vn_${c}_${b}_$k)\n"
                lappend names ip_${c}_${b}_$k in_${c}_${b}_$k
            }
        }
    }
    # The deck starts at code 16 with TRIMH low, so the first operating point
    # gives that state's sums too
    append deck "op\n$lets"
    append deck [print_lines $values_path $names]
    append deck [trim_sums $dir $name c16 $copies $benches]

    if {$noise} {
        foreach output {opair ofs} {
            append deck "noise v($output) vrefs dec 25 $fit_low $fit_high 1\n"
            append deck [noise_plots [file join $dir ${name}_$output]]
        }
    }

    foreach {state code half} $trim_states {
        if {$state ne "c16"} {
            append deck [trim_alter $code $half $vdd]
            append deck "op\n"
            append deck [trim_sums $dir $name $state $copies $benches]
        }
    }
    append deck "rusage all\nquit\n.endc\n.end\n"

    set log [run $dir $name $deck]
    set values [read_values $values_path $names]
    foreach {state code half} $trim_states {
        set values [dict merge $values [read_values $dir/$name.$state.values \
            [lmap c $copies {set c nsum_${state}_$c}]]]
    }

    # every unit near its 2 uA, every copy's V-I loop at V_REF
    dict for {key value} $values {
        if {[regexp {^i[pn]_} $key] && ($value < 1.0e-6 || $value > 3.0e-6)} {
            error "blocks: unit current $key is $value A in $name, not near 2 uA"
        }
        if {[regexp {^vrref_} $key] && abs($value - 0.5) > 0.01} {
            error "blocks: $key is $value V in $name, not at V_REF"
        }
    }
    set result [dict create values $values log $log]
    if {$noise} {
        foreach output {opair ofs} {
            dict set result $output [spectrum [file join $dir ${name}_$output.txt] onoise_spectrum]
            dict set result ${output}_poly [poly_contributions [file join $dir ${name}_$output.contributions]]
        }
    }
    return $result
}

# Nominal TIA: offset at zero input, DC transfer at plus and minus 64 uA
# differential, ac transimpedance and, with noise, the input noise
proc blocks::tia_nominal_run {dir header noise} {
    variable fit_low
    variable fit_high
    set deck [head "esstilt model block run, amplifier" $header]
    append deck [supply]
    append deck [tia_subcircuit]
    append deck [tia_copy 0]
    append deck [tight_options]
    append deck ".option sparse\n.control\n"
    set path [file join $dir tia.values]
    append deck "op\n"
    append deck "print all > [file join $dir tia.op]\n"
    append deck "let offset = v(outp_0) - v(outn_0)\n"
    append deck "let common_zero = (v(outp_0) + v(outn_0)) / 2 - v(xt_0.vcm)\n"
    append deck [print_lines $path {offset common_zero}]
    append deck "alter ia_0 dc=32u\nalter ib_0 dc=32u\nop\n"
    append deck "let vplus = v(outp_0) - v(outn_0)\n"
    append deck "let iref = @r.xt_0.xbias.xrref0.x0.rbody\[i\]\n"
    append deck "let r_f = abs((v(a_0) - v(outn_0)) / @r.xt_0.xtia.xrfa.x0.rbody\[i\])\n"
    append deck "let common_plus = (v(outp_0) + v(outn_0)) / 2 - v(xt_0.vcm)\n"
    append deck [string map {" > " " >> "} [print_lines $path {vplus iref r_f common_plus}]]
    append deck "alter ia_0 dc=-32u\nalter ib_0 dc=-32u\nop\n"
    append deck "let vminus = v(outp_0) - v(outn_0)\n"
    append deck [string map {" > " " >> "} [print_lines $path {vminus}]]
    append deck "alter ia_0 dc=0\nalter ib_0 dc=0\n"
    append deck "ac dec 20 100 10meg\n"
    append deck "let zmag = mag(v(outp_0) - v(outn_0)) / 2\n"
    append deck [bench::write_record [file join $dir tia_ac.txt] zmag]
    if {$noise} {
        append deck "noise v(outp_0,outn_0) ia_0 dec 25 $fit_low $fit_high 1\n"
        append deck [noise_plots [file join $dir tia_noise]]
    }
    append deck "rusage all\nquit\n.endc\n.end\n"

    set log [run $dir tia $deck]
    set values [read_values $path {offset common_zero vplus iref r_f common_plus vminus}]
    foreach name {common_zero common_plus} {
        if {abs([dict get $values $name]) > 0.02} {
            error "blocks: amplifier output common mode is [dict get $values $name] V from VCM ($name)"
        }
    }
    set rf [expr {([dict get $values vplus] - [dict get $values vminus]) / 128e-6}]
    # The loop must hold the transimpedance at the feedback resistor's own
    # value, which follows the resistor corner
    set expected [expr {64e-6 * [dict get $values r_f]}]
    if {abs([dict get $values vplus] - [dict get $values offset] - $expected) > 0.01 * $expected} {
        error "blocks: 64 uA differential gave [dict get $values vplus] V, not within 1% of R_F x 64 uA ($expected V)"
    }
    lassign [spectrum [file join $dir tia_ac.txt] zmag] frequencies magnitudes
    set pole [corner_frequency $frequencies $magnitudes]
    set result [dict create rf $rf tau [expr {1.0 / (2 * acos(-1) * $pole)}] \
        operating_point [operating_point [file join $dir tia.op] 0] \
        tia_offset [dict get $values offset] i_ref [dict get $values iref] \
        r_f [dict get $values r_f] log $log]
    if {$noise} {
        lassign [spectrum [file join $dir tia_noise.txt] onoise_spectrum] noise_frequencies noise_density
        set input [lmap value $noise_density {expr {$value * $value / ($rf * $rf)}}]
        dict set result noise [list $noise_frequencies $input]
        dict set result poly [poly_contributions [file join $dir tia_noise.contributions]]
    }
    return $result
}

# One trial of the search: each copy's probe as the input difference, one
# transient, and each copy's decision judged. In probe and judge, @ stands
# for the copy.
proc blocks::comparator_trial {copies probe judge} {
    set text ""
    foreach c $copies {
        append text "let half_$c = [string map [list @ $c] $probe] / 2\n"
        append text "set probe = \"\$&half_$c\"\n"
        append text "alter vdp_$c dc = \$probe\nalter vdn_$c dc = \$probe\n"
    }
    append text "tran 0.05n 70n 0 0.1n\nlet npoint = length(time)\n"
    append text "if time\[npoint - 1\] < 69.9e-9\n  let valid = 0\nend\n"
    foreach c $copies {
        append text "let level_$c = v(cmp_$c)\[npoint - 1\] / supply\n"
        append text [string map [list @ $c] $judge]
    }
    return $text
}

# Threshold of each comparator copy by binary search, every copy on its own
# 1 kOhm and 5 pF source as in the comparator bench. Every trial is a fresh
# transient from the operating point, all copies side by side, and the
# decision is read after CMPCLK has fallen, when only the SR latch holds it.
proc blocks::comparator_run {dir name header copies} {
    variable cmp_bracket
    variable cmp_steps
    set deck [head "esstilt model block run, comparators" $header]
    append deck [supply]
    append deck "VCMS     cms      0        {vdd/2}\n"
    append deck "VCLK     clkdrive 0        pulse(0 {vdd} 10n 1n 1n 39n 200n)\n"
    foreach c $copies {
        append deck "VDP_$c srcp_$c cms dc 0\n"
        append deck "VDN_$c cms srcn_$c dc 0\n"
        append deck "RSRCP_$c srcp_$c inp_$c 1k\n"
        append deck "RSRCN_$c srcn_$c inn_$c 1k\n"
        append deck "CSRCP_$c inp_$c 0 5p\n"
        append deck "CSRCN_$c inn_$c 0 5p\n"
        append deck "RCLK_$c clkdrive cmpclk_$c 1k\n"
        append deck "XCMP_$c vdd vss inp_$c inn_$c cmpclk_$c cmp_$c comparator\n"
        append deck "CLOAD_$c cmp_$c 0 10f\n"
    }
    append deck "* Newton tolerances of the comparator bench, well below the defaults,\n"
    append deck "* since a latch node that errs by a millivolt regenerates into offset.\n"
    append deck ".option reltol=1e-6 vntol=1e-10 abstol=1e-15\n"
    append deck ".control\nsetplot const\nlet supply = 0\nlet valid = 1\nlet npoint = 0\n"
    foreach c $copies {
        append deck "let lower_$c = -$cmp_bracket\nlet upper_$c = $cmp_bracket\n"
        append deck "let middle_$c = 0\nlet level_$c = 0\nlet half_$c = 0\n"
    }
    append deck "op\nlet supply = v(vdd)\n"

    append deck [comparator_trial $copies lower_@ "if level_@ > 0.2\n  let valid = 0\nend\n"]
    append deck [comparator_trial $copies upper_@ "if level_@ < 0.8\n  let valid = 0\nend\n"]
    set bisect "let middle_@ = (lower_@ + upper_@) / 2\n"
    set judge "if level_@ > 0.8\n  let upper_@ = middle_@\nelse\n  if level_@ < 0.2\n    let lower_@ = middle_@\n  else\n    let valid = 0\n  end\nend\n"
    for {set step 0} {$step < $cmp_steps} {incr step} {
        foreach c $copies {
            append deck [string map [list @ $c] $bisect]
        }
        append deck [comparator_trial $copies middle_@ $judge]
    }
    set names {}
    foreach c $copies {
        append deck "let threshold_$c = (lower_$c + upper_$c) / 2\n"
        lappend names threshold_$c
    }
    append deck "if valid > 0.5\n"
    append deck [print_lines [file join $dir $name.values] $names]
    append deck "end\nrusage all\nquit\n.endc\n.end\n"

    set log [run $dir $name $deck]
    set values [read_values [file join $dir $name.values] $names]
    return [dict create thresholds [lmap c $copies {dict get $values threshold_$c}] log $log]
}

# Activation delay of every pair. phase_gen drives all 64 steer cells through
# the phase and calibration lines of the top level, each cell's A and B held
# at half the supply through its own sensing source. Even cells take a tap of
# 1 and odd cells a tap of 0, so both sets of switches are timed. Calibration
# is released at 20 ns, bench 1 starts delivering at the first CLK rise and
# bench 2 at the fall after it, and each final value is the mean over the
# last 30 ns of its delivering half.
proc blocks::delay_run {dir header} {
    variable pairs
    variable period
    variable first_rise
    set deck [head "esstilt model block run, activation delay" $header]
    append deck [supply]
    append deck [bench::clock_source 0 $first_rise $period]
    append deck "RCLK     CLKS     clk      1k\n"
    append deck "VCAL     cals     0        pwl(0 {vdd} 20n {vdd} 21n 0)\n"
    append deck "RCAL     cals     cal      1k\n"
    append deck "VTAPHI   taphigh  0        {vdd}\n"
    append deck "VTAPLO   taplow   0        0\n"
    append deck [trim_drive]

    append deck "XBIAS vdd vss vref vbp vbp vcp vbn vcn itia bias\n"
    append deck "XTRIM vdd vss trim0 trim1 trim2 trim3 trim4 trimh vbp vbn trim_dac\n"
    append deck "* bias diode in place of the amplifier, 10 uA\n"
    append deck "XTIAD itia itia vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58\n"
    append deck "XPHASE vdd vss clk cal ph1 ph1b ph2 ph2b cald caldb phase_gen\n"

    # wire estimates of the top level
    foreach line {vbp vcp vbn vcn} {
        append deck "CW_$line $line vss 0.2p\n"
    }
    foreach line {ph1 ph1b ph2 ph2b cald caldb} {
        append deck "RW_${line}_A $line ${line}m 150\nRW_${line}_B ${line}m ${line}f 150\n"
        append deck "CW_${line}_D $line vss 0.1p\nCW_${line}_M ${line}m vss 0.15p\nCW_${line}_F ${line}f vss 0.15p\n"
    }

    set vectors {}
    set lets ""
    foreach b {1 2} own [list ph1 ph2] other [list ph2 ph1] {
        set ports {}
        for {set k 0} {$k < $pairs} {incr k} {
            lappend ports p_${b}_$k
        }
        for {set k 0} {$k < $pairs} {incr k} {
            lappend ports n_${b}_$k
        }
        append deck "XGEN$b vdd vss vbp vcp vbn vcn [join $ports]\n+ gen_array\n"
        for {set k 0} {$k < $pairs} {incr k} {
            set segment [expr {$k < $pairs / 2 ? "m" : "f"}]
            set tap [expr {$k % 2 ? "taplow" : "taphigh"}]
            append deck "XS${b}_$k vdd vss $tap $own$segment ${own}b$segment $other$segment ${other}b$segment"
            append deck " cald$segment caldb$segment p_${b}_$k n_${b}_$k a_${b}_$k b_${b}_$k mid steer\n"
            append deck "VSA_${b}_$k a_${b}_$k mid 0\nVSB_${b}_$k b_${b}_$k mid 0\n"
            append lets "let d_${b}_$k = i(vsa_${b}_$k) - i(vsb_${b}_$k)\n"
            lappend vectors d_${b}_$k
        }
    }
    append deck "* The sparse solver, since with KLU this deck took 30 Newton iterations a\n"
    append deck "* time point against 2, and 40 ns of it over six minutes.\n"
    append deck ".option sparse\n.control\n"
    set saves {v(clk)}
    foreach vector $vectors {
        regexp {d_(\d+)_(\d+)} $vector -> b k
        lappend saves i(vsa_${b}_$k) i(vsb_${b}_$k)
    }
    append deck "save [join $saves]\n"
    # ends just before the second rise, so that CLK crosses once each way
    set stop [expr {$first_rise + $period}]
    # TMAX 0.2 ns, which reads a phase gap up to 40 ps short, a small share
    # of a delivering half
    append deck [format "tran 0.05n %.3fn 0 0.2n\n" [expr {$stop * 1e9}]]
    append deck $lets
    append deck "let vclk = v(clk)\n"
    append deck [bench::write_record [file join $dir delay.txt] [concat vclk $vectors]]
    append deck "rusage all\nquit\n.endc\n.end\n"

    set log [run $dir delay $deck]
    set record [measure::read_table [file join $dir delay.txt]]
    set times [measure::column $record time]
    set vdd [bench::env_number SIGNOFF_VDD]
    set clock [measure::column $record vclk]
    set rise [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    set fall [measure::crossings $times $clock [expr {$vdd / 2}] fall]
    if {[llength $rise] != 1 || [llength $fall] != 1} {
        error "blocks: CLK rose [llength $rise] and fell [llength $fall] times in the activation run, expected once each"
    }
    set result [dict create log $log]
    foreach b {1 2} edge [list [lindex $rise 0] [lindex $fall 0]] {
        set end [expr {$edge + $period / 2}]
        for {set k 0} {$k < $pairs} {incr k} {
            lassign [half_delay $times [measure::column $record d_${b}_$k] $edge \
                [expr {$end - 30e-9}] [expr {$end - 1e-9}]] delay final
            set expected [expr {$k % 2 ? -1 : 1}]
            if {$final * $expected < 3e-6 || $final * $expected > 5e-6} {
                error "blocks: pair $k of bench $b delivers $final A, expected about [expr {$expected * 4}] uA"
            }
            dict set result delay_${b}_$k $delay
        }
    }
    return $result
}

# Node voltages of TIA copy c from a 'print all' of its operating point, as
# pairs of the node below the copy's instance and its voltage
proc blocks::operating_point {path c} {
    if {![file exists $path]} {
        error "blocks: no operating point $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set nodes {}
    foreach {line node value} [regexp -all -inline -line "^xt_$c\\.(\\S+) = (\\S+)\\s*\$" $text] {
        if {![string match *#* $node]} {
            lappend nodes $node $value
        }
    }
    if {[llength $nodes] < 40} {
        error "blocks: only [expr {[llength $nodes] / 2}] nodes in the operating point $path"
    }
    return $nodes
}

# TIA copies at zero input for the offset over dies, and one more copy inside
# a wrapper that sets the kit's mismatch switch to 0 for every device below
# it, at 64 uA differential, whose I_REF and R_F must be the plain header's
# Newton started from zero failed on eleven copies in one run and ngspice
# fell back to a transient operating point, so every copy starts from the
# nominal amplifier's operating point.
proc blocks::tia_mismatch_run {dir header copies nodes} {
    set deck [head "esstilt model block run, amplifier mismatch" $header]
    append deck [supply]
    append deck [tia_subcircuit]
    append deck ".subckt tia_nominal VDD VSS VREF A B OUTP OUTN params: MC_MM_SWITCH=0\n"
    append deck "XW VDD VSS VREF A B OUTP OUTN tia_bench\n"
    append deck ".ends tia_nominal\n"
    foreach c $copies {
        append deck [tia_copy $c]
    }
    append deck [string map {"dc 0 ac 1" "dc 32u"} [tia_copy check tia_nominal]]
    foreach {node value} $nodes {
        foreach c $copies {
            append deck ".nodeset v(xt_$c.$node)=$value\n"
        }
        append deck ".nodeset v(xt_check.xw.$node)=$value\n"
    }
    append deck [tight_options]
    append deck ".option klu\n.control\nop\n"
    set names {iref_check r_f_check}
    append deck "let iref_check = @r.xt_check.xw.xbias.xrref0.x0.rbody\[i\]\n"
    append deck "let r_f_check = abs((v(a_check) - v(outn_check)) / @r.xt_check.xw.xtia.xrfa.x0.rbody\[i\])\n"
    foreach c $copies {
        append deck "let offset_$c = v(outp_$c) - v(outn_$c)\n"
        append deck "let common_$c = (v(outp_$c) + v(outn_$c)) / 2 - v(xt_$c.vcm)\n"
        append deck "let iref_$c = @r.xt_$c.xbias.xrref0.x0.rbody\[i\]\n"
        lappend names offset_$c common_$c iref_$c
    }
    set path [file join $dir tia_mismatch.values]
    append deck [print_lines $path $names]
    append deck "rusage all\nquit\n.endc\n.end\n"
    set log [run $dir tia_mismatch $deck]
    set values [read_values $path $names]
    foreach c $copies {
        if {abs([dict get $values common_$c]) > 0.02} {
            error "blocks: amplifier copy $c has its output common mode [dict get $values common_$c] V from VCM"
        }
    }
    return [dict create values $values log $log]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# Without noise the runs leave out every noise analysis, and without delays
# the activation run, which a noise-free record of the DC level does without
proc blocks::nominal {dir {noise 1} {delays 1}} {
    variable pairs
    variable trim_states
    variable fit_low
    variable fit_high
    set header [bench::env_path SIGNOFF_HEADER]
    set parameters [dict create]
    set runs [dict create]

    # unit currents, trim weights, generator and bias noise
    set arrays [array_run $dir arrays $header {0} {1 2} $noise]
    set values [dict get $arrays values]
    dict set runs arrays [dict get $arrays log]
    foreach b {1 2} {
        for {set k 0} {$k < $pairs} {incr k} {
            dict set parameters ip_${b}_$k [dict get $values ip_0_${b}_$k]
            dict set parameters in_${b}_$k [dict get $values in_0_${b}_$k]
        }
    }
    set sums [dict create]
    foreach {state code half} $trim_states {
        dict set sums $state [dict get $values nsum_${state}_0]
    }
    set parameters [dict merge $parameters [trim_weights $sums]]

    if {$noise} {
        lassign [dict get $arrays opair] frequencies one
        lassign [dict get $arrays ofs] fs_frequencies fullscale
        if {$frequencies ne $fs_frequencies} {
            error "blocks: the two array noise runs differ in frequency"
        }
        lassign [separate_noise [lmap v $one {expr {$v * $v}}] [lmap v $fullscale {expr {$v * $v}}]] own coherent
        lassign [fit_flicker $frequencies $own $fit_low $fit_high] white corner residual
        dict set parameters noise_pair_white $white
        dict set parameters noise_pair_corner $corner
        dict set parameters fit_pair_residual $residual
        lassign [fit_flicker $frequencies $coherent $fit_low $fit_high] white corner residual
        dict set parameters noise_bias_white $white
        dict set parameters noise_bias_corner $corner
        dict set parameters fit_bias_residual $residual
        dict set parameters poly_array_sources [lindex [dict get $arrays ofs_poly] 0]
    }

    # amplifier
    set tia [tia_nominal_run $dir $header $noise]
    dict set runs tia [dict get $tia log]
    foreach name {rf tau tia_offset i_ref r_f operating_point} {
        dict set parameters $name [dict get $tia $name]
    }
    if {$noise} {
        lassign [dict get $tia noise] frequencies density
        lassign [fit_flicker $frequencies $density $fit_low $fit_high] white corner residual
        dict set parameters noise_tia_white $white
        dict set parameters noise_tia_corner $corner
        dict set parameters fit_tia_residual $residual
        dict set parameters poly_tia_sources [lindex [dict get $tia poly] 0]
    }
    if {abs([dict get $parameters i_ref] - [dict get $values iref_0]) > 1e-3 * [dict get $values iref_0]} {
        error "blocks: I_REF is [dict get $parameters i_ref] A beside the amplifier and [dict get $values iref_0] A beside the arrays"
    }

    # comparator
    set comparator [comparator_run $dir comparator $header {0}]
    dict set runs comparator [dict get $comparator log]
    dict set parameters cmp_threshold [lindex [dict get $comparator thresholds] 0]

    # activation
    if {$delays} {
        set delay [delay_run $dir $header]
        dict set runs delay [dict get $delay log]
        dict for {name value} $delay {
            if {[string match delay_* $name]} {
                dict set parameters $name $value
            }
        }
    }
    dict set parameters runs $runs
    return $parameters
}

proc blocks::mismatch {dir seed nominal} {
    variable pairs
    variable trim_states
    variable array_copies
    variable tia_copies
    variable comparator_copies
    set header [write_mismatch_header $dir $seed]
    set parameters [dict create]
    set runs [dict create]

    # generator units and trim weights, one bench a copy
    set copies [range $array_copies]
    set arrays [array_run $dir mismatch_arrays $header $copies {1} 0]
    dict set runs mismatch_arrays [dict get $arrays log]
    set values [dict get $arrays values]
    set p_copies {}
    set n_copies {}
    set weights {}
    foreach c $copies {
        lappend p_copies [lmap k [range $pairs] {dict get $values ip_${c}_1_$k}]
        lappend n_copies [lmap k [range $pairs] {dict get $values in_${c}_1_$k}]
        set sums [dict create]
        foreach {state code half} $trim_states {
            dict set sums $state [dict get $values nsum_${state}_$c]
        }
        lappend weights [trim_weights $sums]
    }
    dict set parameters sigma_ip [unit_sigma $p_copies]
    dict set parameters sigma_in [unit_sigma $n_copies]
    dict set parameters sigma_ratio [ratio_sigma $p_copies $n_copies \
        [dict get $parameters sigma_ip] [dict get $parameters sigma_in]]
    foreach bit {0 1 2 3 4 h} {
        dict set parameters sigma_w$bit [relative_sigma [lmap w $weights {dict get $w trim_w$bit}]]
    }

    # amplifier offsets and the check of the header copy
    set copies [range $tia_copies]
    set tia [tia_mismatch_run $dir $header $copies [dict get $nominal operating_point]]
    dict set runs tia_mismatch [dict get $tia log]
    set values [dict get $tia values]
    dict set parameters sigma_tia [sigma [lmap c $copies {dict get $values offset_$c}]]
    foreach {name key} {i_ref iref_check r_f r_f_check} {
        set plain [dict get $nominal $name]
        set copy [dict get $values $key]
        if {abs($copy - $plain) > 1e-3 * abs($plain)} {
            error "blocks: the nominal copy inside the mismatch run gives $name = $copy, the plain header $plain"
        }
        dict set parameters check_$name [expr {$copy / $plain - 1}]
    }
    dict set parameters sigma_iref [relative_sigma [lmap c $copies {dict get $values iref_$c}]]

    # comparator thresholds
    set comparator [comparator_run $dir mismatch_comparator $header [range $comparator_copies]]
    dict set runs mismatch_comparator [dict get $comparator log]
    dict set parameters sigma_cmp [sigma [dict get $comparator thresholds]]

    dict for {name value} $parameters {
        if {[string match sigma_* $name] && $name ne "sigma_ratio" && !($value > 0)} {
            error "blocks: $name is $value, so the mismatch run drew no mismatch"
        }
    }
    dict set parameters runs $runs
    return $parameters
}

proc blocks::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}
