# device sizes, as in xschem/lc_core.sch and xschem/coupling_ring.sch (um)
set pair_w 48
set pair_l 0.13
set pair_nf 24
set tail_w 176
set tail_l 0.25
set tail_nf 176
set fixed_cap 2.4
set fine_cap 6.7
set fine_cap_l 14.1
set fine_res_w 1
set fine_res_l 18
set fine_var_w 10.5
set fine_var_l 0.25
set fine_var_nf 7
set coarse_cap 27
set coarse_res_w 1
set coarse_res_l 7.5
set coarse_var_w 120
set coarse_var_l 0.25
set coarse_var_nf 60
set ring_res_w 2
set ring_res_l 35

# placement
# 8 um between neighbouring cores: at 2 um the facing halves (n1 and p2, n2 and p3)
# coupled 0.6 fF more than the wrap's n3 and p1, which are never side by side
set core_pitch 72
set core_half 32
set ring_pitch 4
set ring_centre [expr {$core_pitch / 2.0}]
set spine 15.5

# the fine capacitor's Metal5 plate, 0.6 um wider than the MIM, keeps 0.6 um from the
# spine's via pad, which carries the other plate
set fine_x [expr {$spine + 0.6 + 0.6 + $fine_cap / 2.0 + 0.6}]

# the fine capacitor is drawn tall, fine_cap wide and fine_cap_l high above a fixed bottom
# edge, so that its Metal5 plate stays clear of the vphase drop at x = 26
set fine_y [expr {21.65 + $fine_cap_l / 2.0}]

# the vphase drop sits midway between two of the fine varactor's finger columns, where its
# pad closes the gaps; beside a column it leaves an M2 notch, so the finger count must be odd
set fine_var_x 26

# the tail and the coarse varactor are drawn in two rows each
set tail_rows 2
set coarse_rows 2

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# vias from metal level low to metal level high (6 is TopMetal1)
proc stack {x y low high} {
    set pad {1 0.25 2 0.3 3 0.3 4 0.3 5 0.6 6 1.0}
    set cut {1 0.13 2 0.13 3 0.13 4 0.13 5 0.42}
    for {set level $low} {$level <= $high} {incr level} {
        set h [dict get $pad $level]
        rect m$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set h [dict get $cut $level]
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}

proc generate {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
}

proc mos_cell {w l nf} {
    return [generate sg13_lv_nmos w [expr {double($w) / $nf}] l $l nf $nf guard 0 conn_gates 1 viagate 0]
}

# places a multi-finger nmos and wires its fingers: drains and sources go to M2 bars
# above (up) or below (down), and the gate bar (top or bottom) runs out to an M1-M2
# pad at the left (-1) or right (1) end
proc mos {cell x y nf l finger drain source gate_y gate_end} {
    place $cell $x $y
    set pitch [expr {$l + 0.38}]
    set reach [expr {$finger / 2.0 + 0.37 + 0.45}]
    set first [expr {$x - $nf / 2.0 * $pitch}]
    set last [expr {$x + $nf / 2.0 * $pitch}]
    set bars {}
    foreach {kind side} [list drain $drain source $source] {
        set bar [expr {$side eq "up" ? $y + $reach : $y - $reach}]
        dict set bars $kind $bar
        hwire m2 [expr {$first - 0.13}] [expr {$last + 0.13}] $bar 0.4
    }
    for {set column 0} {$column <= $nf} {incr column} {
        set side [expr {$column % 2 ? $source : $drain}]
        set bar [expr {$side eq "up" ? $y + $reach : $y - $reach}]
        vwire m2 [expr {$first + $column * $pitch}] $y $bar 0.26
    }
    set gy [expr {$gate_y eq "top" ? $y + $finger / 2.0 + 0.22 : $y - $finger / 2.0 - 0.22}]
    set end [expr {$gate_end < 0 ? $first : $last}]
    set pad [expr {$end + $gate_end * 0.9}]
    hwire m1 $end $pad $gy 0.16
    stack $pad $gy 1 2
    dict set bars gate [list $pad $gy]
    dict set bars last $last
    return $bars
}

# varactor gate resistor standing on its gate node at y0, its far end taken up to the bias bus
proc bias_resistor {cell x y0 length bus} {
    set centre [expr {$y0 + $length / 2.0 + 0.28}]
    place $cell $x $centre
    stack $x $y0 2 2
    set top [expr {2 * $centre - $y0}]
    stack $x $top 2 4
    vwire m4 $x $top $bus 0.6
    stack $x $bus 3 4
}

# substrate tap strip
proc tap {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect psc $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
}

# devices
set pair [mos_cell $pair_w $pair_l $pair_nf]
set tail_row_nf [expr {$tail_nf / $tail_rows}]
set tail [mos_cell [expr {double($tail_w) / $tail_rows}] $tail_l $tail_row_nf]
set tail_finger [expr {double($tail_w) / $tail_nf}]
set pair_finger [expr {double($pair_w) / $pair_nf}]
set fine_var [mos_cell $fine_var_w $fine_var_l $fine_var_nf]
set fine_finger [expr {double($fine_var_w) / $fine_var_nf}]
set coarse_row_nf [expr {$coarse_var_nf / $coarse_rows}]
set coarse_var [mos_cell [expr {double($coarse_var_w) / $coarse_rows}] $coarse_var_l $coarse_row_nf]
set coarse_finger [expr {double($coarse_var_w) / $coarse_var_nf}]
set fixed [generate cap_cmim w $fixed_cap l $fixed_cap]
set fine_mim [generate cap_cmim w $fine_cap l $fine_cap_l]
set coarse_mim [generate cap_cmim w $coarse_cap l $coarse_cap]
set fine_res [generate rppd w $fine_res_w l $fine_res_l guard 0 bar 0]
set coarse_res [generate rppd w $coarse_res_w l $coarse_res_l guard 0 bar 0]
set ring_res [generate rsil w $ring_res_w l $ring_res_l guard 0 bar 0]

# lc_core: the p half is drawn at x < 0 and mirrored (side 1) for the n half
proc half {side} {
    global pair pair_nf pair_l pair_finger fine_var fine_var_nf fine_var_l fine_finger
    global coarse_var coarse_row_nf coarse_var_l coarse_finger fixed fine_mim coarse_mim
    global fine_res fine_res_l coarse_res coarse_res_l bus_y spine fine_x fine_y fine_var_x
    set s [expr {-$side}]
    proc X {value} "expr {$side * \$value}"

    # cross-coupled pair, drain bar down to the tank trunk
    set bars [mos $pair [X 8] 9.06 $pair_nf $pair_l $pair_finger down up bottom $s]
    set drain [dict get $bars drain]
    lassign [dict get $bars gate] gate_x gate_y
    hwire m2 [X 14] [X [expr {$spine + 0.3}]] $drain 0.4
    stack [X 8] $drain 2 4
    vwire m4 [X 8] 0 $drain 0.8

    # cross wiring: each tank node runs to the gate pad of the other half
    set cross_y [expr {$side < 0 ? 2.5 : 4.5}]
    hwire m3 [X 8] [X -0.98] $cross_y 0.6
    stack [X 8] $cross_y 3 4
    stack [X -0.98] $cross_y 3 4
    stack $gate_x $gate_y 2 4
    vwire m4 $gate_x 1.5 $gate_y 0.6

    # tank spine up to the capacitors
    stack [X $spine] $drain 2 4
    vwire m4 [X $spine] $drain 39.2 0.8

    # fine bank
    set bars [mos $fine_var [X $fine_var_x] 19.5 $fine_var_nf $fine_var_l $fine_finger down down top $s]
    set bar [dict get $bars drain]
    lassign [dict get $bars gate] gate_x gate_y
    stack [X $fine_var_x] $bar 2 4
    vwire m4 [X $fine_var_x] $bar [dict get $bus_y vphase] 0.6
    stack [X $fine_var_x] [dict get $bus_y vphase] 3 4
    vwire m2 $gate_x $gate_y 20.6 0.4
    hwire m2 $gate_x [X 12] 20.6 0.4
    place $fine_mim [X $fine_x] $fine_y
    hwire m6 [X $fine_x] [X $spine] 25 2.0
    stack [X $spine] 25 4 6
    vwire m5 [X $fine_x] 20.6 25 1.2
    stack [X $fine_x] 20.6 2 5
    bias_resistor $fine_res [X 12] 20.6 $fine_res_l [dict get $bus_y vvar]

    # fixed capacitor, top plate on p
    if {$side < 0} {
        place $fixed 0 25
        hwire m6 0 -4 25 2.0
        stack -4 25 5 6
        hwire m5 -4 -$spine 25 1.2
    } else {
        hwire m5 1.5 $spine 25 1.2
    }

    # coarse bank
    place $coarse_mim [X 16] 55
    vwire m6 [X $spine] 39.2 50 2.0
    stack [X $spine] 39.2 4 6
    vwire m5 [X 16] 68.5 70.7 1.2
    stack [X 16] 70.7 2 5
    set row_a [mos $coarse_var [X 16] 74 $coarse_row_nf $coarse_var_l $coarse_finger up up bottom $side]
    set row_b [mos $coarse_var [X 16] 77.64 $coarse_row_nf $coarse_var_l $coarse_finger down down top $side]
    lassign [dict get $row_a gate] gate_x gate_a
    lassign [dict get $row_b gate] gate_x gate_b
    vwire m2 $gate_x 70.7 $gate_b 0.4
    hwire m2 $gate_x [X 3.5] 70.7 0.4
    set bar [dict get $row_a drain]
    stack [X 20] $bar 2 4
    vwire m4 [X 20] $bar [dict get $bus_y vcoarse] 0.6
    stack [X 20] [dict get $bus_y vcoarse] 3 4
    bias_resistor $coarse_res [X 3.5] 70.7 $coarse_res_l [dict get $bus_y vbank]
}

load lc_core
set bus_y {vcoarse 83 vbank 85 vvar 87 vphase 89 vtail 91 vss 93}
half -1
half 1

# substrate tie down the middle, between the two coarse bias resistors, up to the vss bus:
# the coarse varactors' inner ends lie 25 um from the side taps, past the 20 um of LU.b.
# Between the varactor rows a tie would lie beside their gate ends and add 4.8 fF from each
# coarse gate to vss, in series with the coarse capacitor across the tank
tap -0.25 72 0.25 93.5
stack 0 [dict get $bus_y vss] 1 3

# tail in two rows sharing the vss bar; gates at the left end, supply and taps at the right
set row1 [mos $tail 0 12.2 $tail_row_nf $tail_l $tail_finger down up bottom -1]
set row2 [mos $tail 0 14.84 $tail_row_nf $tail_l $tail_finger up down top -1]
set last [dict get $row1 last]
lassign [dict get $row1 gate] gate_x gate_1
lassign [dict get $row2 gate] gate_x gate_2
stack $gate_x $gate_1 2 4
stack $gate_x $gate_2 2 4
vwire m4 $gate_x $gate_1 [dict get $bus_y vtail] 0.6
stack $gate_x [dict get $bus_y vtail] 3 4

# an open vtail stub on the n side, so that both coarse banks see the same line under them
vwire m4 [expr {-$gate_x}] 17 [dict get $bus_y vtail] 0.6
stack [expr {-$gate_x}] [dict get $bus_y vtail] 3 4

# tail drains joined at the right end, vss bar out to the taps
foreach bar [list [dict get $row1 drain] [dict get $row2 drain]] {
    hwire m2 $last 29.3 $bar 0.4
    stack 29 $bar 2 4
}
vwire m4 29 [dict get $row1 drain] [dict get $row2 drain] 0.6
set vss_bar [dict get $row1 source]
hwire m2 -31.7 31.7 $vss_bar 0.4

# substrate tie between the rows under the vss bar, side tap to side tap: without it the
# middle of the tail and of the pair lie up to 31 um from a tie, past the 20 um of LU.b
tap -31.25 [expr {$vss_bar - 0.25}] 31.25 [expr {$vss_bar + 0.25}]

foreach x {-31.5 31.5} {
    tap [expr {$x - 0.25}] 2 [expr {$x + 0.25}] 93.5
    stack $x $vss_bar 1 2
    stack $x [dict get $bus_y vss] 1 3
}

# port buses across the core; the top cell joins them between cores
dict for {net y} $bus_y {
    set end [expr {$net eq "vtail" ? 31 : $core_half}]
    hwire m3 -$end $end $y 1.0
}

# oscillator_core: three cores side by side, the ring below them
load oscillator_core
for {set core 0} {$core < 3} {incr core} {
    place lc_core [expr {$core * $core_pitch}] 0
}
dict for {net y} $bus_y {
    for {set gap 0} {$gap < 2} {incr gap} {
        if {$net eq "vtail" && $gap == 0} continue
        set x [expr {$gap * $core_pitch + $core_half}]
        set end [expr {$net eq "vtail" ? 1 : 0}]
        hwire m3 [expr {$x - $end - 0.5}] [expr {$x + $core_pitch - 2 * $core_half + $end + 0.5}] $y 1.0
    }
}

# tank trunks from each core
set trunks {}
for {set core 0} {$core < 3} {incr core} {
    set number [expr {$core + 1}]
    dict set trunks p$number [expr {$core * $core_pitch - 8}]
    dict set trunks n$number [expr {$core * $core_pitch + 8}]
}

# routing channel: one M3 track per tank node with a vss shield on either side, and M4 and M2
# verticals that all cross the whole channel, so that every node has the same wiring.
# The tracks end just past the outer trunks, and the shields run on to the vss drop.
set track_pitch 2.5
set tracks {}
set shields {-3}
foreach net {p1 n1 p2 n2 p3 n3} {
    dict set tracks $net [expr {-3 - $track_pitch * (2 * [dict size $tracks] + 1)}]
    lappend shields [expr {-3 - $track_pitch * 2 * [dict size $tracks]}]
}
set channel_top -2.6
set channel_bottom [expr {[lindex $shields end] - 0.4}]
set channel_left -33
set channel_right [expr {2 * $core_pitch + 11}]
set track_left [expr {[tcl::mathfunc::min {*}[dict values $trunks]] - 1.5}]
set track_right [expr {[tcl::mathfunc::max {*}[dict values $trunks]] + 1.5}]
foreach y [dict values $tracks] {
    hwire m3 $track_left $track_right $y 0.8
}
foreach y $shields {
    hwire m3 $channel_left $channel_right $y 0.8
}

# trunks down across the whole channel
dict for {net x} $trunks {
    vwire m4 $x $channel_bottom 0 0.8
    stack $x [dict get $tracks $net] 3 4
}

# vss down the left side to the shields
vwire m4 -31.5 $channel_bottom 3 0.8
stack -31.5 3 1 4
foreach y $shields {
    stack -31.5 $y 3 4
}

# ring resistors, each with its top and bottom node, a vss dummy at each end
set ring {
    vss vss
    p1 n2
    n2 p3
    p3 n1
    n1 p2
    p2 n3
    n3 p1
    vss vss
}
set head [expr {$ring_res_l / 2.0 + 0.2}]
set ring_y [expr {$channel_bottom - 2 - $head - 0.15}]
set top_end [expr {$ring_y + $head}]
set bottom_end [expr {$ring_y - $head}]
set count [expr {[llength $ring] / 2}]
set index 0
foreach {top bottom} $ring {
    set x [expr {$ring_centre + ($index - ($count - 1) / 2.0) * $ring_pitch}]
    place $ring_res $x $ring_y
    vwire m2 $x $top_end $channel_top 0.8
    stack $x $top_end 2 2
    vwire m4 $x $bottom_end $channel_top 0.8
    stack $x $bottom_end 2 4
    set top_y [expr {$top eq "vss" ? [lindex $shields 0] : [dict get $tracks $top]}]
    set bottom_y [expr {$bottom eq "vss" ? [lindex $shields 0] : [dict get $tracks $bottom]}]
    stack $x $top_y 2 3
    stack $x $bottom_y 3 4
    incr index
}

# vss between neighbouring resistors on both lead layers, so that every lead has the same
# neighbours; the row is not a ring, and without them the middle link couples most
for {set gap 1} {$gap < $count} {incr gap} {
    set x [expr {$ring_centre + ($gap - $count / 2.0) * $ring_pitch}]
    vwire m2 $x $bottom_end [lindex $shields 0] 0.8
    vwire m4 $x $bottom_end [lindex $shields 0] 0.8
    foreach y $shields {
        stack $x $y 2 4
    }
}

# ports, in the order of spice/oscillator_core.spice
set ports {}
dict for {net x} $trunks {
    lappend ports $net m4 $x -1
}
lappend ports vtail1 m3 -30 [dict get $bus_y vtail]
lappend ports vtail m3 [expr {$core_pitch - 30}] [dict get $bus_y vtail]
foreach net {vphase vcoarse vvar vbank vss} {
    lappend ports $net m3 -31 [dict get $bus_y $net]
}
set order 1
foreach {net layer x y} $ports {
    box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c $layer
    port make $order
    incr order
}

file mkdir build/layout
gds write build/layout/oscillator_core.gds
quit -noprompt
