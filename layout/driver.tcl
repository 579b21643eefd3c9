drc off
set build [file normalize build/layout/driver]
file mkdir $build
source layout/paint.tcl

set width 8.6
set height 21.18
set pitch 1.19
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

# metal1 across the facing stripes of columns i and i+1
proc bridge {i y1 y2} {
    rect m1 [expr {[right [col $i]] - 0.13}] $y1 [expr {[left [col [expr {$i + 1}]]] + 0.13}] $y2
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

load driver -silent

# rails and wells
rail p 0 0.48
rail n 4.85 5.33
rail p 9.04 9.52
rail n 14.3 14.78
rail p 20.7 $height
rect nwell 0 3.0 $width 7.2
rect nwell 0 11.4 $width 17.6
rect m2 0 1.95 $width 2.25
rect m2 0 18.57 $width 19.27

# master latch and clock inverter
# Gates shared by the pmos above and the nmos below. The clk_l rail runs
# through the gate channel.
foreach {i upper lower w} {0 M1 M2 0.5 1 M4 M13 0.5 2 M14 M3 0.5 3 M5 M7 1 4 M6 M8 1 5 M9 M11 1 6 M10 M12 1} {
    fet $upper pmos 1 1 [col $i] 3.57 down
    fet $lower nmos $w 1 [col $i] 1.78 up
    gate [col $i] 1.92 3.43
}
stripe [right [col 0]] 0.4 1.4
foreach x [list [right [col 4]] [right [col 6]]] {
    stripe $x 0.4 0.9
}
foreach x [list [right [col 0]] [left [col 3]] [right [col 4]] [left [col 5]] [right [col 6]]] {
    stripe $x 4.45 4.9
}

# clk_l and clkb
via 1 [col 0] 2.1
via 1 [col 1] 2.1
via 2 [col 1] 2.1
riser [col 1] 2.1 7.45
rect m1 0.12 1.45 [expr {[left [col 0]] + 0.13}] 1.71
rect m1 0.12 1.45 0.36 3.9
rect m1 0.12 3.64 [expr {[left [col 0]] + 0.13}] 3.9
via 1 0.25 2.6
rect m2 0.105 2.5 [expr {[col 2] + 0.15}] 2.7
via 1 [col 2] 2.6
via 2 [col 0] 2.6
riser [col 0] 2.6 7.45

# master
bridge 1 1.2 1.71
rect m1 [expr {[gap 1] - 0.15}] 1.2 [expr {[gap 1] + 0.15}] 3.9
bridge 1 3.64 3.9
via 1 [gap 1] 3.05
track 3.05 [gap 1] [col 3]
via 1 [col 3] 3.05

# d
rect m3 [expr {[col 2] - 0.1}] 0 [expr {[col 2] + 0.1}] 4.45
via 1 [left [col 1]] 4.3
track 4.3 [left [col 1]] [col 2]
via 2 [col 2] 4.3
via 1 [right [col 2]] 1.5
track 1.5 [col 2] [right [col 2]]
via 2 [col 2] 1.5

# master_b, up to the slave over the vddd rail
via 1 [left [col 3]] 1.5
track 1.5 [left [col 3]] [gap 3]
via 2 [gap 3] 1.5
bridge 3 4.15 4.5
hop [gap 3] 4.3
via 2 [gap 3] 2.6
track 2.6 [gap 3] [col 5]
via 1 [col 5] 2.6
riser [gap 3] 1.5 5.09
via 2 [gap 3] 5.09
track 5.09 [gap 0] [gap 3]
via 2 [gap 0] 5.09
riser [gap 0] 5.09 8.45

# master_tail, keep_tail
bridge 3 1.2 1.4
bridge 5 1.2 1.4

# master_keep
stripe [left [col 1]] 0.9 1.4
via 1 [left [col 1]] 1.05
via 1 [left [col 5]] 1.05
track 1.05 [left [col 1]] [left [col 5]]
via 2 [gap 4] 1.05
bridge 5 3.64 4.0
via 1 [right [col 2]] 3.85
via 1 [gap 5] 3.85
track 3.85 [right [col 2]] [gap 5]
via 2 [gap 4] 3.85
riser [gap 4] 1.05 3.85

# clrb and setb from the bottom edge
rect m3 [expr {[col 5] - 0.1}] 0 [expr {[col 5] + 0.1}] 7.6
via 2 [col 5] 3.05
track 3.05 [col 4] [col 5]
via 1 [col 4] 3.05
rect m3 [expr {[gap 5] - 0.1}] 0 [expr {[gap 5] + 0.1}] 7.15
via 2 [gap 5] 3.05
track 3.05 [gap 5] [col 6]
via 1 [col 6] 3.05

# slave latch
foreach {i lower upper w} {0 M16 M25 0.5 1 M26 M15 0.5 2 M17 M19 1 3 M18 M20 1 4 M21 M23 1 5 M22 M24 1} {
    fet $lower pmos 1 1 [col $i] 6.63 up
    fet $upper nmos $w 1 [col $i] 7.74 down
    gate [col $i] 6.77 7.60
}
foreach x [list [left [col 2]] [right [col 3]] [left [col 4]] [right [col 5]]] {
    stripe $x 5.25 5.75
}
foreach x [list [right [col 3]] [right [col 5]]] {
    stripe $x 8.62 9.1
}

# gate inputs from below
hop [col 0] 7.45
hop [col 1] 7.45
hop [col 5] 7.45
via 2 [gap 5] 7.0
track 7.0 [col 3] [gap 5]
via 1 [col 3] 7.0

# slave
bridge 0 6.3 6.56
rect m1 [expr {[gap 0] - 0.15}] 6.3 [expr {[gap 0] + 0.15}] 8.07
bridge 0 7.81 8.07
via 1 [gap 0] 7.0
track 7.0 [gap 0] [col 2]
via 1 [col 2] 7.0

# master_b into the slave pass gate
via 1 [left [col 0]] 5.9
track 5.9 [left [col 0]] [gap 0]
via 2 [gap 0] 5.9
stripe [right [col 1]] 8.1 8.6
via 1 [right [col 1]] 8.45
track 8.45 [gap 0] [right [col 1]]
via 2 [gap 0] 8.45

# slave_keep
via 1 [left [col 0]] 8.0
via 1 [left [col 4]] 8.0
track 8.0 [left [col 0]] [col 4]
via 2 [col 4] 8.0
bridge 4 5.7 6.05
via 1 [right [col 1]] 5.9
via 1 [gap 4] 5.9
track 5.9 [right [col 1]] [gap 4]
via 2 [col 4] 5.9
riser [col 4] 5.9 8.0

# q, up to the buffer
bridge 2 6.2 6.56
hop [gap 2] 6.35
via 1 [left [col 2]] 8.45
track 8.45 [left [col 2]] [gap 2]
via 2 [gap 2] 8.45
via 2 [gap 2] 7.45
track 7.45 [gap 2] [col 4]
via 1 [col 4] 7.45
riser [gap 2] 6.35 11.15

# q_tail, slave_tail
bridge 2 8.3 8.67
bridge 4 8.3 8.67

# phase splitter
# The always-on pass gate (gp_drive) and the gn inverter sit mirrored about the
# cell centre, with the qb buffer between them.
set pass 2.2
set buffer 4.3
set pullup_x 1.4
set half_x 2.765
set output_x 2.2
set invert [expr {$width - $pass}]
fet M30 pmos 2 1 $pass 12.0 down
fet M29 nmos 1 1 $pass 10.82 up
fet M27 pmos 2 1 $buffer 12.0 down
fet M28 nmos 1 1 $buffer 10.82 up
fet M31 pmos 2 1 $invert 12.0 down
fet M32 nmos 1 1 $invert 10.82 up
gate $buffer 10.96 11.86
gate $invert 10.96 11.86
foreach x [list [right $buffer] [left $invert]] {
    stripe $x 9.45 9.95
    stripe $x 13.88 14.35
}

# q into the buffer, qb out to both sides
via 2 [gap 2] 11.15
track 11.15 [gap 2] $buffer
via 1 $buffer 11.15
rect m1 [expr {[right $pass] - 0.13}] 10.45 [expr {[left $buffer] + 0.13}] 10.75
rect m1 3.1 10.45 3.4 12.37
rect m1 [expr {[right $pass] - 0.13}] 12.07 [expr {[left $buffer] + 0.13}] 12.37
via 1 3.25 11.65
track 11.65 3.25 $invert
via 1 $invert 11.65

# pass gate tied on: nmos gate to vddd, pmos gate to vss
rect m1 [expr {$pass - 0.15}] 10.96 [expr {$pass + 0.15}] 11.27
via 1 $pass 11.15
track 11.15 0.4 $pass
via 2 0.4 11.15
riser 0.4 11.15 14.54
via 2 0.4 14.54
via 1 0.4 14.54
rect m2 0.2 14.34 0.6 14.74
rect m1 [expr {$pass - 0.15}] 11.545 [expr {$pass + 0.15}] 11.86
via 1 $pass 11.65
track 11.65 0.9 $pass
via 2 0.9 11.65
riser 0.9 9.28 11.65
via 2 0.9 9.28
via 1 0.9 9.28
track 9.28 0.9 0.9

# gp_drive and gn_drive, outer stripes up to the output stage
foreach {x riser_x} [list [left $pass] $pullup_x [right $invert] [expr {$width - $pullup_x}]] {
    set x1 [expr {min($x - 0.13, $riser_x - 0.15)}]
    set x2 [expr {max($x + 0.13, $riser_x + 0.15)}]
    rect m1 $x1 10.45 $x2 10.75
    rect m1 [expr {$riser_x - 0.15}] 10.45 [expr {$riser_x + 0.15}] 12.37
    rect m1 $x1 12.07 $x2 12.37
    hop $riser_x 12.22
}
riser $pullup_x 12.22 17.37
riser [expr {$width - $pullup_x}] 12.22 17.82

# output stage
# The gn half is the mirror image of the gp half, wiring included, except that
# gp_drive crosses the centre one track below gn_drive.
foreach side {1 -1} {
    if {$side > 0} {
        set centre 0
        set names {M33 M35 M34}
    } else {
        set centre $width
        set names {M36 M38 M37}
    }
    set pullup [expr {$centre + $side * $pullup_x}]
    set half [expr {$centre + $side * $half_x}]
    set output [expr {$centre + $side * $output_x}]
    set low_p [expr {$centre + $side * 3.02}]
    set low_n [expr {$centre + $side * 1.145}]
    set drain_n [expr {$centre + $side * 1.655}]
    set outer [expr {$centre + $side * 0.89}]
    set inner [expr {$centre + $side * 1.91}]
    set drain_p [expr {$centre + $side * 2.51}]

    fet [lindex $names 0] pmos 2 2 $pullup 17.08 up
    fet [lindex $names 1] pmos 1 1 $half 17.08 up
    fet [lindex $names 2] nmos 1 1 $pullup 19.4 down
    stripe $pullup 14.7 15.2

    # gate bar of the two fingers, up to the pull-down nmos
    rect m1 [expr {$pullup - 0.385}] 17.22 [expr {$pullup + 0.385}] 17.475
    gate $pullup 17.22 19.26

    # drains to the output line
    rect m1 [expr {min($inner, $drain_p) - 0.13}] 16.15 [expr {max($inner, $drain_p) + 0.13}] 16.45
    via 1 $outer 16.8
    via 1 $inner 16.8
    track 16.8 $outer $output
    via 2 $output 16.8
    via 1 $drain_n 20.05
    track 20.05 $drain_n $output
    via 2 $output 20.05
    rect m3 [expr {$output - 0.1}] 16.65 [expr {$output + 0.1}] $height

    # sources to vlow
    hop $low_p 16.8
    riser $low_p 16.8 18.92
    via 2 $low_p 18.92
    via 1 $low_n 19.7
    rect m2 [expr {$low_n - 0.1}] 19.2 [expr {$low_n + 0.1}] 19.85
}

# gate drives, each to its own pull-up and pull-down and across to the
# other half's pmos pull-down
set crossing_p 17.37
set crossing_n 17.82
set mirror_pullup [expr {$width - $pullup_x}]
set mirror_half [expr {$width - $half_x}]
rect m1 [expr {$mirror_half - 0.15}] 17.22 [expr {$mirror_half + 0.15}] 17.53
rect m1 [expr {$half_x - 0.15}] 17.22 [expr {$half_x + 0.15}] 17.925
via 2 $pullup_x $crossing_p
via 1 $pullup_x $crossing_p
track $crossing_p $pullup_x $mirror_half
via 1 $mirror_half $crossing_p
via 2 $mirror_pullup $crossing_n
via 1 $mirror_pullup $crossing_n
track $crossing_n $half_x $mirror_pullup
via 1 $half_x $crossing_n

# vss and vddd rails joined on metal3 at the right edge, the vddd strap clear
# of the gn_drive riser to keep the two gate drives alike
set vss_x 8.39
set vddd_x 7.96
foreach y {0.24 9.28 20.94} {
    strap_tap $vss_x $y
}
rect m3 [expr {$vss_x - 0.1}] 0.09 [expr {$vss_x + 0.1}] 21.09
foreach y {5.09 14.54} {
    strap_tap $vddd_x $y
}
rect m3 [expr {$vddd_x - 0.1}] 4.94 [expr {$vddd_x + 0.1}] 14.69

# ports, in the schematic's order
label_port vddd m1 0 4.85 $width 5.33
label_port vss m1 0 0 $width 0.48
label_port vlow m2 0 18.57 $width 19.27
label_port clk_l m2 0 1.95 $width 2.25
label_port d m3 [expr {[col 2] - 0.1}] 0 [expr {[col 2] + 0.1}] 0.3
label_port setb m3 [expr {[gap 5] - 0.1}] 0 [expr {[gap 5] + 0.1}] 0.3
label_port clrb m3 [expr {[col 5] - 0.1}] 0 [expr {[col 5] + 0.1}] 0.3
set mirror_output [expr {$width - $output_x}]
label_port gp m3 [expr {$output_x - 0.1}] 20.88 [expr {$output_x + 0.1}] $height
label_port gn m3 [expr {$mirror_output - 0.1}] 20.88 [expr {$mirror_output + 0.1}] $height

write_layout $build driver
quit -noprompt
