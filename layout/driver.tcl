drc off
set build [file normalize build/layout/driver]
file mkdir $build
source layout/paint.tcl

set width 8.6
set height 31.17
set pitch 1.02
set first 0.73

proc via {level x y} {
    square via$level $x $y 0.1
}

# metal2 run between via centres, stretched to the minimum area when short
proc track {y x1 x2} {
    set left [expr {min($x1, $x2) - 0.15}]
    set right [expr {max($x1, $x2) + 0.15}]
    set short [expr {0.74 - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    rect m2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# via1 and via2 on one spot, with a metal2 landing
proc hop {x y} {
    via 1 $x $y
    via 2 $x $y
    track $y $x $x
}

# Metal1 rail on a tie strip, p+ in the substrate for vss and n+ in the well for
# vddd. The strip is narrower than the rail to clear the gates by 0.33, and an
# n+ strip stops short of the cell edges, where the well ends.
proc rail {type y1 y2} {
    set edge [expr {$type eq "n" ? 0.24 : 0}]
    set y1 [expr {$y1 + 0.06}]
    set y2 [expr {$y2 - 0.06}]
    rect ${type}sd $edge $y1 [expr {$::width - $edge}] $y2
    rect ${type}sc [expr {$edge + 0.1}] [expr {$y1 + 0.1}] [expr {$::width - $edge - 0.1}] [expr {$y2 - 0.1}]
    rect m1 0 [expr {$y1 - 0.06}] $::width [expr {$y2 + 0.06}]
}

# rail stack from metal1 up to a metal3 strap, landing narrow to keep clear of the cell edge
proc strap_tap {x y} {
    via 1 $x $y
    via 2 $x $y
    set bottom [expr {min(max($y - 0.35, 0), $::height - 0.7)}]
    rect m2 [expr {$x - 0.105}] $bottom [expr {$x + 0.105}] [expr {$bottom + 0.7}]
}

proc col {i} {
    expr {$::first + $i * $::pitch}
}

proc gap {i} {
    expr {[col $i] + $::pitch / 2.0}
}

proc left {x} {
    expr {$x - 0.255}
}

proc right {x} {
    expr {$x + 0.255}
}

# source or drain stripe of a single-finger device
proc stripe {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 across two facing stripes
proc bridge {x1 x2 y1 y2} {
    rect m1 [expr {min($x1, $x2) - 0.13}] $y1 [expr {max($x1, $x2) + 0.13}] $y2
}

proc gate {x y1 y2} {
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# A kit transistor of finger width w. y is the edge of the diffusion on the gate
# contact side, which faces up or down.
proc fet {name type w nf x y side} {
    set offset [expr {$w / 2.0 - 0.095}]
    if {$side eq "up"} {
        set orient 0
        set y [expr {$y - $offset}]
    } else {
        set orient v
        set y [expr {$y + $offset}]
    }
    device sg13_lv_$type $name $x $y $orient w $w l 0.13 nf $nf guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
}

# x on the half being drawn, the right half being the left one mirrored
set side 1
proc X {x} {
    expr {$::side > 0 ? $x : $::width - $x}
}

load driver -silent

# rails and wells
rail p 0 0.48
rail n 7.28 7.76
rail p 12.77 13.25
rail n 24.29 24.77
rail p 30.69 $height
rect nwell 0 3.2 $width 9.6
rect nwell 0 19.0 $width 28.0
rect m2 0 2.94 $width 3.24

# The outer pmos of the two latch bands sit 0.145 um from the edges, so their
# pSD would stop 0.29 um from the neighbour's (pSD.b). Carry it to the edges,
# where it merges with the neighbour's.
set hints {}
foreach {y1 y2} {7.88 8.74 19.83 24.19} {
    lappend hints 0 $y1 0.16 $y2 [expr {$width - 0.16}] $y1 $width $y2
}
property MASKHINTS_PSD $hints
rect m2 0 26.75 $width 26.95
rect m2 0 28.22 $width 28.92

# band rows: nmos gate edges face up at y_n, pmos face down at y_p, or the reverse
set clock_n 2.28
set clock_p 4.0
set master_p 8.56
set master_n 11.47
set slave_n 17.55
set slave_p 20.01

# Each half of the latch, buffers and output stage is drawn once and mirrored
# about the centre line, wiring included: an element must turn on and off
# after the same delay, so q and qb, the gate drives and gp and gn see the
# same parasitics. Nets that cross the centre (m and mb, q and qb, the gate
# drives) run on two tracks, and each riser spans both tracks so that both
# nets get the same lengths and the same crossings.
foreach side {1 -1} {
    if {$side > 0} {
        set names {M11 M12 M7 M9 M8 M10 M31 M32 M30 M33 M36 M37 M34 M35 M28 M29 M27}
        set cross_master 9.34
        set cross_slave 9.79
    } else {
        set names {M17 M18 M13 M15 M14 M16 M24 M25 M23 M26 M40 M41 M38 M39 M20 M21 M19}
        set cross_master 10.69
        set cross_slave 10.24
    }
    lassign $names write clocked master_p0 master_n0 set_p set_n keep_clocked_p keep_clocked_n \
        keep_p keep_n drive_p drive_n mid_p mid_n pass_p data_n hold_p

    # write stack: m, m_write, vss
    fet $write nmos 1 1 [X [col 0]] $clock_n up
    fet $clocked nmos 1 1 [X [col 1]] $clock_n up
    bridge [X [right [col 0]]] [X [left [col 1]]] 1.45 1.75
    stripe [X [right [col 1]]] 0.4 1.4
    gate [X [col 1]] 2.42 2.76

    # master nand: m pulled up by two pmos, down through two nmos
    fet $master_p0 pmos 0.5 1 [X [col 0]] $master_p up
    fet $set_p pmos 0.5 1 [X [col 1]] $master_p up
    fet $master_n0 nmos 1 1 [X [col 0]] $master_n down
    fet $set_n nmos 1 1 [X [col 1]] $master_n down
    bridge [X [right [col 0]]] [X [left [col 1]]] 8.15 8.47
    bridge [X [right [col 0]]] [X [left [col 1]]] 11.6 11.8
    stripe [X [left [col 0]]] 7.7 8.2
    stripe [X [right [col 1]]] 7.7 8.2
    stripe [X [right [col 1]]] 12.3 12.85
    gate [X [col 0]] 8.7 11.33
    gate [X [col 1]] 8.7 11.33

    # keeper: qb held through clocked pmos and nmos
    fet $keep_clocked_p pmos 0.5 1 [X [col 2]] $master_p up
    fet $keep_p pmos 0.5 1 [X [col 3]] $master_p up
    fet $keep_clocked_n nmos 0.5 1 [X [col 2]] $master_n down
    fet $keep_n nmos 0.5 1 [X [col 3]] $master_n down
    bridge [X [right [col 2]]] [X [left [col 3]]] 8.15 8.47
    bridge [X [right [col 2]]] [X [left [col 3]]] 11.55 11.9
    stripe [X [right [col 3]]] 7.7 8.2
    stripe [X [right [col 3]]] 11.85 12.85
    gate [X [col 2]] 8.7 9.04
    gate [X [col 2]] 10.99 11.33
    gate [X [col 3]] 8.7 11.33

    # slave tri-state over the shared tail, and buffers
    fet $drive_n nmos 4 1 [X [col 0]] $slave_n up
    fet $mid_n nmos 1 1 [X [col 1]] $slave_n up
    fet $data_n nmos 4 1 [X [col 2]] $slave_n up
    fet $drive_p pmos 4 1 [X [col 0]] $slave_p down
    fet $mid_p pmos 4 1 [X [col 1]] $slave_p down
    fet $pass_p pmos 4 1 [X [col 2]] $slave_p down
    fet $hold_p pmos 4 1 [X [col 3]] $slave_p down
    bridge [X [right [col 2]]] [X [left [col 3]]] 22.5 23.0
    stripe [X [left [col 0]]] 13.17 13.7
    foreach x [list [left [col 0]] [right [col 1]] [right [col 3]]] {
        stripe [X $x] 23.9 24.35
    }
    stripe [X [right [col 1]]] 13.17 16.7
    gate [X [col 0]] 17.69 19.87
    gate [X [col 1]] 17.69 19.87
    gate [X [col 2]] 17.69 18.48
    gate [X [col 2]] 19.53 19.87
    gate [X [col 3]] 18.18 19.87

    # tail
    via 1 [X [right [col 2]]] 16.55

    # m: write stack, nand and slave gate
    set node [X [gap 0]]
    via 1 [X [left [col 0]]] 1.8
    track 1.8 [X [left [col 0]]] $node
    via 2 $node 1.8
    hop $node 8.31
    via 1 [X [left [col 0]]] 11.95
    track 11.95 [X [left [col 0]]] $node
    via 2 $node 11.95
    riser $node 1.8 11.95
    via 2 $node $cross_master
    track $cross_master $node [X [col 7]]
    via 1 [X [col 7]] $cross_master
    set slave_gate [X [gap 2]]
    via 2 $slave_gate $cross_master
    riser $slave_gate 9.34 18.33
    via 2 $slave_gate 18.33
    track 18.33 [X [col 2]] [X [col 3]]
    via 1 [X [col 2]] 18.33
    via 1 [X [col 3]] 18.33

    # qb: slave output, keeper and buffer input, across to the other keeper
    set node [X [left [col 2]]]
    hop $node 8.31
    hop $node 11.72
    hop $node 14.2
    hop $node 20.5
    riser $node 8.31 20.5
    via 2 $node $cross_slave
    track $cross_slave $node [X [col 4]]
    via 1 [X [col 4]] $cross_slave
    via 2 $node 18.78
    track 18.78 $node [X [col 1]]
    via 1 [X [col 1]] 18.78

    # gp_mid
    set node [X [left [col 1]]]
    hop $node 17.05
    hop $node 21.1
    riser $node 17.05 21.1
    via 2 $node 19.23
    track 19.23 $node [X [col 0]]
    via 1 [X [col 0]] 19.23

    # setb or clrb, up from the bottom edge
    set node [X [col 1]]
    rect m3 [expr {$node - 0.1}] 0 [expr {$node + 0.1}] 9.04
    hop $node 8.89
}
set side 1

# clock and data inverters, in the middle of the write stacks' row
fet M6 nmos 0.5 1 [col 2] $clock_n up
fet M2 nmos 1.5 1 [col 3] $clock_n up
fet M4 nmos 1 1 [col 4] $clock_n up
fet M5 pmos 1 1 [col 2] $clock_p down
fet M1 pmos 3 1 [col 3] $clock_p down
fet M3 pmos 2 1 [col 4] $clock_p down
foreach i {2 3 4} {
    gate [col $i] 2.42 3.86
}
stripe [right [col 2]] 0.4 1.9
stripe [left [col 3]] 0.4 0.9
stripe [right [col 4]] 0.4 1.4
stripe [right [col 2]] 4.9 7.4
stripe [left [col 3]] 6.9 7.4
stripe [right [col 4]] 5.9 7.4

# clk_l in, clkb and clk_s up the centre to both halves
via 1 [col 3] 3.09
set clkb_x [right [col 3]]
set clk_s_x [left [col 4]]
hop $clkb_x 1.5
hop $clkb_x 5.0
hop $clk_s_x 2.0
hop $clk_s_x 4.5
riser $clkb_x 1.5 19.68
riser $clk_s_x 2.0 17.82
via 2 $clkb_x 2.61
track 2.61 [col 1] [col 6]
foreach i {1 4 6} {
    via 1 [col $i] 2.61
}
foreach {y x_from} [list 8.89 $clk_s_x 11.14 $clkb_x 19.68 $clkb_x] {
    via 2 $x_from $y
    track $y [col 2] [col 5]
    via 1 [col 2] $y
    via 1 [col 5] $y
}

# The slave's clock nmos is shared by both sides. Its two fingers lie about the
# centre line with tail between them, so the tail track reaches both data nmos
# alike.
set centre [expr {$width / 2.0}]
fet M22 nmos 2 2 $centre $slave_n up
stripe [col 3] 13.17 15.7
stripe [col 4] 13.17 15.7
via 1 $centre 16.55
track 16.55 [right [col 2]] [left [col 5]]

# clk_s onto its gate bar
rect m1 [expr {$centre - 0.385}] 17.69 [expr {$centre + 0.385}] 17.95
via 1 $centre 17.82
track 17.82 $centre $clk_s_x
via 2 $clk_s_x 17.82

# db, and d from the bottom edge
set node [left [col 2]]
hop $node 2.03
hop $node 4.5
riser $node 2.03 4.5
via 2 $node 4.02
track 4.02 $node [col 0]
via 1 [col 0] 4.02
gate [col 0] 2.42 4.17
set d_x [col 5]
rect m3 [expr {$d_x - 0.1}] 0 [expr {$d_x + 0.1}] 3.72
via 2 $d_x 3.57
track 3.57 [col 2] [col 7]
via 1 [col 2] 3.57
via 1 [col 7] 3.57
gate [col 7] 2.42 3.72

# output stage
# The gn half is the mirror image of the gp half. The gate drives cross the
# centre on two tracks, and both risers and both pmos gate stubs span the two
# tracks, so each drive gets the same lengths and crosses the other once.
# A second vlow rail lies as far below the lower track as the vlow rail lies
# above the upper one, to give the two tracks the same neighbours.
set pullup_x 1.4
set half_x 2.765
set output_x 2.2
set crossing_p 27.36
set crossing_n 27.81
foreach side {1 -1} {
    if {$side > 0} {
        set names {M42 M44 M43}
        set crossing $crossing_p
    } else {
        set names {M45 M47 M46}
        set crossing $crossing_n
    }
    set pullup [X $pullup_x]
    set half [X $half_x]
    set output [X $output_x]
    set low_p [X 3.02]
    set low_n [X 1.145]
    set drain_n [X 1.655]
    set outer [X 0.89]
    set inner [X 1.91]
    set drain_p [X 2.51]

    fet [lindex $names 0] pmos 2 2 $pullup 27.07 up
    fet [lindex $names 1] pmos 2 1 $half 27.07 up
    fet [lindex $names 2] nmos 1 1 $pullup 29.39 down
    stripe $pullup 24.69 25.19

    # gate bar of the two fingers, up to the pull-down nmos
    rect m1 [expr {$pullup - 0.385}] 27.21 [expr {$pullup + 0.385}] 27.465
    gate $pullup 27.21 29.25
    gate $half 27.21 27.915

    # drains to the output line
    rect m1 [expr {min($inner, $drain_p) - 0.13}] 26.14 [expr {max($inner, $drain_p) + 0.13}] 26.44
    via 1 $outer 25.6
    via 1 $inner 25.6
    track 25.6 $outer $output
    via 2 $output 25.6
    via 1 $drain_n 30.04
    track 30.04 $drain_n $output
    via 2 $output 30.04
    rect m3 [expr {$output - 0.1}] 25.45 [expr {$output + 0.1}] $height

    # sources to vlow
    hop $low_p 25.6
    riser $low_p 25.6 28.57
    via 2 $low_p 26.85
    via 2 $low_p 28.57
    via 1 $low_n 29.69
    rect m2 [expr {$low_n - 0.1}] 28.9 [expr {$low_n + 0.1}] 29.84

    # gate drive from the buffer, to its own stage and across to the other
    # half's pmos pull-down
    set node [X [right [col 0]]]
    hop $node 14.2
    hop $node 20.5
    riser $node 14.2 $crossing_n
    via 2 $node $crossing
    track $crossing $node [X [expr {$::width - $half_x}]]
    via 1 $pullup $crossing
    via 1 [X [expr {$::width - $half_x}]] $crossing
}
set side 1

# vss and vddd rails joined on metal3 at the two edges, both straps the full
# height so that the two gate drive risers beside them see the same
set vss_x 0.21
set vddd_x 8.39
foreach y {0.24 13.01 30.93} {
    strap_tap $vss_x $y
}
rect m3 [expr {$vss_x - 0.1}] 0.09 [expr {$vss_x + 0.1}] [expr {$height - 0.09}]
foreach y {7.52 24.53} {
    strap_tap $vddd_x $y
}
rect m3 [expr {$vddd_x - 0.1}] 0.09 [expr {$vddd_x + 0.1}] [expr {$height - 0.09}]

# ports, in the schematic's order
label_port vddd m1 0 7.28 $width 7.76
label_port vss m1 0 0 $width 0.48
label_port vlow m2 0 28.22 $width 28.92
label_port clk_l m2 0 2.94 $width 3.24
label_port d m3 [expr {$d_x - 0.1}] 0 [expr {$d_x + 0.1}] 0.3
label_port setb m3 [expr {[col 1] - 0.1}] 0 [expr {[col 1] + 0.1}] 0.3
label_port clrb m3 [expr {[col 6] - 0.1}] 0 [expr {[col 6] + 0.1}] 0.3
set mirror_output [expr {$width - $output_x}]
label_port gp m3 [expr {$output_x - 0.1}] [expr {$height - 0.3}] [expr {$output_x + 0.1}] $height
label_port gn m3 [expr {$mirror_output - 0.1}] [expr {$height - 0.3}] [expr {$mirror_output + 0.1}] $height

write_layout $build driver
quit -noprompt
