# ----------------------------------------------------------------------------
# gen_array.tcl  Magic layout of the generator array
# ----------------------------------------------------------------------------
# Rows from top to bottom: dummy, N P | P N | N P | P N, dummy, mirrored about
# the middle tap strip, so the P and N totals share the array's centroid. Each
# unit is a generator and its cascode on one shared diffusion, every device one
# W=4 finger as in the schematic. Every P diffusion sits at least 2 um inside its
# n-well, clear of the well proximity shift, which the models do not carry.

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds *.ext] {
    file delete $old
}
# The generated cells take random names; a fixed seed keeps them from run to run.
random seed 1
load gen_array -silent
cellname delete (UNNAMED)

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
set pitch      12.0
set top_edge   33.0
set tap_half   57.0
set well_half  59.0
set band       0.8

# inner to outer, the same on both sides
set strap_x [dict create VBN 59.0 VCN 60.6 VBP 62.2 VCP 63.8 VSS 65.4 VDD 67.0]

# generator L, cascode L, gate contact height, supply, bias nets
set kinds [dict create \
    P {model pfet gen 4 cas 1 gate 2.32  supply VDD bias_gen VBP bias_cas VCP} \
    N {model nfet gen 8 cas 1 gate 2.275 supply VSS bias_gen VBN bias_cas VCN}]

# index, kind, centre, flip (+1: generator bias above)
set rows {
    0 N  23.5  1
    1 P  16.4 -1
    2 P  10.2  1
    3 N   3.1 -1
    4 N  -3.1  1
    5 P -10.2 -1
    6 P -16.4  1
    7 N -23.5 -1
}
set dummy_rows {29.7 1 -29.7 -1}
set taps {26.6 p 13.3 n 0.0 p -13.3 n -26.6 p}
set wells {6.2 20.4 -20.4 -6.2}

# pair j of a column: P row, N row, and the pad length that puts the four
# pairs' tracks 2 um apart
set pair_rows {1 0 2 3 5 4 6 7}
set pad_shift {0.5 4.5 4.5 0.5}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.32
}

proc via2 {x y} {
    square via2 $x $y 0.4
}

proc pin {name x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    label $name c metal3
}

# The generator's cell is placed by its lower left corner, nwell included.
proc device {name model length x y} {
    if {$model eq "pfet"} {
        set half_w [expr {$length / 2.0 + 0.47}]
        set half_h 2.5
    } else {
        set half_w [expr {$length / 2.0 + 0.29}]
        set half_h 2.44
    }
    box [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]] \
        [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]]
    magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name w 4 l $length nf 1 guard 0
}

# A dummy's gate is tied in li1 to its outer source/drain contact.
proc tie_gate {model length x y side} {
    if {$model eq "pfet"} {
        lassign {2.235 2.405} low high
    } else {
        lassign {2.19 2.36} low high
    }
    set edge [expr {$length / 2.0}]
    rect locali [expr {$x + $side * ($edge - 0.17)}] [expr {$y + $low}] \
        [expr {$x + $side * ($edge + 0.23)}] [expr {$y + $high}]
    rect locali [expr {$x + $side * ($edge + 0.06)}] [expr {$y + 1.9}] \
        [expr {$x + $side * ($edge + 0.23)}] [expr {$y + $high}]
}

# ----------------------------------------------------------------------------
# Unit: generator and cascode sharing their middle diffusion
# ----------------------------------------------------------------------------
# Returns the x of the output contact. mirror -1 puts the cascode on the left.
proc unit {kind prefix x y mirror flip dummy} {
    global kinds band
    dict with kinds $kind {}
    set gen_x [expr {$x - $mirror * 0.645}]
    set cas_x [expr {$gen_x + $mirror * ($gen / 2.0 + $cas / 2.0 + 0.29)}]
    set source_x [expr {$gen_x - $mirror * ($gen / 2.0 + 0.145)}]
    set middle_x [expr {$gen_x + $mirror * ($gen / 2.0 + 0.145)}]
    set out_x [expr {$cas_x + $mirror * ($cas / 2.0 + 0.145)}]
    set gen_name [string map [list @ G] $prefix]
    set cas_name [string map [list @ C] $prefix]

    device $gen_name $model $gen $gen_x $y
    device $cas_name $model $cas $cas_x $y

    set supply_y [expr {$y + $flip * $band}]
    via1 $source_x $supply_y
    if {$dummy} {
        via1 $middle_x $supply_y
        via1 $out_x $supply_y
        tie_gate $model $gen $gen_x $y [expr {-$mirror}]
        tie_gate $model $cas $cas_x $y $mirror
    } else {
        via1 $gen_x [expr {$y + $flip * $gate}]
        via1 $cas_x [expr {$y - $flip * $gate}]
        via1 $out_x [expr {$y - $flip * $band}]
    }
    return $out_x
}

proc column_x {column} {
    global pitch
    return [expr {($column - 3.5) * $pitch}]
}

proc column_mirror {column} {
    return [expr {$column % 2 ? -1 : 1}]
}

# ----------------------------------------------------------------------------
# Bus: a metal2 line across the array, via2 onto its strap at both ends
# ----------------------------------------------------------------------------
proc bus {net y} {
    global strap_x
    set x [dict get $strap_x $net]
    rect metal2 [expr {-$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 [expr {-$x}] $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# Active rows, each with a dummy unit at both ends
# ----------------------------------------------------------------------------
set outputs [dict create]
foreach {row kind y flip} $rows {
    dict with kinds $kind {}
    for {set column -1} {$column <= 8} {incr column} {
        set dummy [expr {$column < 0 || $column > 7}]
        if {$dummy} {
            set prefix XD${kind}@_${row}_[expr {$column + 1}]
        } else {
            set prefix X${kind}@[expr {4 * $column + [lsearch $pair_rows $row] / 2}]
        }
        set out_x [unit $kind $prefix [column_x $column] $y [column_mirror $column] $flip $dummy]
        if {!$dummy} {
            dict set outputs $row $column $out_x
        }
    }
    bus $supply [expr {$y + $flip * $band}]
    bus $bias_gen [expr {$y + $flip * $gate}]
    bus $bias_cas [expr {$y - $flip * $gate}]
}

# ----------------------------------------------------------------------------
# Dummy rows above and below
# ----------------------------------------------------------------------------
set index 0
foreach {y flip} $dummy_rows {
    for {set column -1} {$column <= 8} {incr column} {
        unit N XDN@_r${index}_[expr {$column + 1}] [column_x $column] $y [column_mirror $column] $flip 1
    }
    bus VSS [expr {$y + $flip * $band}]
    incr index
}

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------
foreach {low high} $wells {
    rect nwell -$well_half $low $well_half $high
}

foreach {y type} $taps {
    set net [expr {$type eq "n" ? "VDD" : "VSS"}]
    set x [dict get $strap_x $net]
    rect ${type}sd -$tap_half [expr {$y - 0.25}] $tap_half [expr {$y + 0.25}]
    rect ${type}sc [expr {-$tap_half + 0.15}] [expr {$y - 0.085}] [expr {$tap_half - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {-$tap_half + 0.07}] [expr {$y - 0.085}] [expr {$tap_half - 0.07}] [expr {$y + 0.085}]
    rect metal1 [expr {-$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect viali [expr {-$tap_half + 0.3}] [expr {$y - 0.085}] [expr {$tap_half - 0.3}] [expr {$y + 0.085}]
    foreach side {-1 1} {
        via1 [expr {$side * $x}] $y
        via2 [expr {$side * $x}] $y
    }
}

# ----------------------------------------------------------------------------
# Output tracks
# ----------------------------------------------------------------------------
# Pairs 0 and 1 of a column leave at the top edge, pairs 2 and 3 at the bottom.
# Every track runs from the middle to its edge, and the P and N pads of a pair
# are the same length, so all 64 drains see the same wire.
for {set column 0} {$column < 8} {incr column} {
    set mirror [column_mirror $column]
    foreach {p_row n_row} $pair_rows shift $pad_shift j {0 1 2 3} {
        set pair [expr {4 * $column + $j}]
        set side [expr {$j < 2 ? 1 : -1}]
        foreach kind {P N} row [list $p_row $n_row] {
            set out_x [dict get $outputs $row $column]
            set track_x [expr {$out_x - $mirror * $shift}]
            lassign [lrange $rows [expr {4 * $row + 2}] [expr {4 * $row + 3}]] y flip
            set pad_y [expr {$y - $flip * $band}]
            rect metal2 $out_x [expr {$pad_y - 0.2}] $track_x [expr {$pad_y + 0.2}]
            rect metal2 [expr {$out_x - 0.16}] [expr {$pad_y - 0.2}] [expr {$out_x + 0.16}] [expr {$pad_y + 0.2}]
            via2 $track_x $pad_y
            rect metal3 [expr {$track_x - 0.15}] [expr {$side * 0.2}] [expr {$track_x + 0.15}] [expr {$side * $top_edge}]
            pin $kind$pair [expr {$track_x - 0.15}] [expr {$side * ($top_edge - 0.3)}] \
                [expr {$track_x + 0.15}] [expr {$side * $top_edge}]
        }
    }
}

# ----------------------------------------------------------------------------
# Straps and port labels
# ----------------------------------------------------------------------------
# VDD and VSS are ports on both straps, to be fed from both ends. Fed from the
# left alone, their buses put a slope of about 0.2 % across the taps.
dict for {net x} $strap_x {
    foreach side {-1 1} {
        rect metal3 [expr {$side * $x - 0.4}] -$top_edge [expr {$side * $x + 0.4}] $top_edge
        if {$side < 0 || $net in {VDD VSS}} {
            pin $net [expr {$side * $x - 0.4}] [expr {$top_edge - 0.3}] \
                [expr {$side * $x + 0.4}] $top_edge
        }
    }
}

select top cell
writeall force
gds write gen_array.gds
quit -noprompt
