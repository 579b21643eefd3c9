drc off
set build [file normalize build/layout/bias]
file mkdir $build
source layout/paint.tcl

# x is the core's, so the vbn, vcn and vss pins sit over the core's top-edge pins
set left_edge -1.5
set right_edge 162.38
set vcn_pin 73.87
set vbn_pin 76.6
set vss_pin 77.88

# caps: the vcn filter left of the pins, the vbn hold capacitor right of them
set c3_x 52.65
set c3_y 21.05
set c3_half 18.85
set c1_x 107.1
set c1_y 28.8
set c1_half 26.6

# rows (um): the pmos mirror row, the reference row above it, a routing channel below
set channel {55.9 56.55 57.2 57.85 58.5}
set pmos_bottom 59.8
set pmos_top 63.8
set pgate_y 64.55
set vdda_y 65.4
set ref_top 70.8
set vbnr_y 71.6
set vcnr_y 72.3
set top_tie 72.9
set top_edge 73.8

proc stripe {first l k} {
    expr {$first + $k * [pitch $l]}
}

proc gate_x {first l k} {
    expr {[stripe $first $l $k] + [pitch $l] / 2.0}
}

# every multi-finger device here has its gates joined
proc ganged {type name first edge flip w l nf args} {
    set joined [expr {$nf > 1 ? {conn_gates 1} : {}}]
    transistor $type $name $first $edge $flip $w $l $nf {*}$joined {*}$args
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via1 on every stripe of one parity and a metal2 strap over them, out to reach when given
proc strap {first l nf parity y {reach ""}} {
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [stripe $first $l $k]
        square via1 $x $y 0.1
        lappend xs $x
    }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    hline m2 $x1 $x2 $y
}

# gate contact bar out to a via1 at y, above the bar (dir 1) or below it (dir -1)
proc gate_tap {x edge dir y} {
    if {$dir > 0} {
        rect m1 [expr {$x - 0.15}] [expr {$edge + 0.14}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$edge - 0.14}]
    }
    square via1 $x $y 0.1
    square m2 $x $y 0.2
}

# metal1 stripe lengthened from its diffusion end to y
proc extend {x from to} {
    rect m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
}

# a via stack drop from a cap_cmim's top plate: TopMetal1 over metal5 and metal4
proc plate_drop {x1 y1 x2 y2 tm_x1 tm_x2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via5 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m6 $tm_x1 [expr {$y1 - 0.4}] $tm_x2 [expr {$y2 + 0.4}]
}

load bias -silent

# ---------------------------------------------------------------------------
# capacitors
# The generator clips a side to 30 um unless its limits are raised.
device cap_cmim C3 $c3_x $c3_y 0 w 36.5 l 36.5 wmax 60 lmax 60
device cap_cmim C1 $c1_x $c1_y 0 w 52 l 52 wmax 60 lmax 60

# top plates down to the bottom edge beside the pins; vbn's drop is the upper one
plate_drop 73.17 3.4 74.57 5.8 68.0 74.97
rect m4 [expr {$vcn_pin - 0.4}] 0 [expr {$vcn_pin + 0.4}] 3.6
plate_drop 75.9 9.0 77.3 11.4 75.5 84.0
rect m4 [expr {$vbn_pin - 0.4}] 0 [expr {$vbn_pin + 0.4}] 9.2

# ---------------------------------------------------------------------------
# bottom tie and vss rail, bottom plates down to it
tie_strip psd psc -1.0 0.3 161.88 0.9
rect m3 -1.0 0.2 161.88 1.0
for {set x 0.0} {$x < 161.5} {set x [expr {$x + 4.0}]} {
    if {$x > 71.0 && $x < 80.0} {
        continue
    }
    stack $x 0.6 1 3
}
foreach {x1 x2} {33.8 71.5 80.5 133.7} {
    rect m5 $x1 0.2 $x2 2.4
    rect m4 $x1 0.2 $x2 1.0
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 2.0}]} {
        square via3 $x 0.6 0.1
        square via4 $x 0.6 0.1
    }
}
rect m4 [expr {$vss_pin - 0.3}] 0 [expr {$vss_pin + 0.3}] 1.0
square via3 $vss_pin 0.6 0.1

# ---------------------------------------------------------------------------
# vbn filter resistor between the caps, vbn end at the bottom
device rppd R1 78.9 27.0 0 w 0.5 l 25 bar 0 guard 0
set r1_bottom [expr {27.0 - 12.74}]
set r1_top [expr {27.0 + 12.74}]
stack 78.9 $r1_bottom 2 4
rect m4 [expr {$vbn_pin - 0.4}] 11.2 [expr {$vbn_pin + 0.4}] [expr {$r1_bottom + 0.2}]
hline m4 $vbn_pin 78.9 $r1_bottom 0.2

# vcn replica resistor between the caps, vcnb end at the bottom
device rppd R4 78.2 48.0 0 w 2.5 l 10 bar 0 guard 0

# ---------------------------------------------------------------------------
# drive branch under the vbn capacitor
# M14 and M15 in rows of 16 fingers, M13 of 32, every row the same way up; M15 matches
# the units' length and finger width, so vcnb tracks the units' gate
set under_first 86.0
set vbnd_x 81.6
set ndrive_x 82.4
set vcnr_x 83.2
set vcnb_x 84.0

proc under_row {type name top l nf source drain gate} {
    ganged $type $name $::under_first $top 0 3 $l $nf
    set first $::under_first
    set reach(vss) ""
    set reach(ndrive) $::ndrive_x
    set reach(vbnd) $::vbnd_x
    set reach(vcnr) $::vcnr_x
    set reach(vcnb) $::vcnb_x
    strap $first $l $nf 0 [expr {$top - 2.5}] $reach($source)
    strap $first $l $nf 1 [expr {$top - 0.5}] $reach($drain)
    set y [expr {$top + 0.4}]
    gate_tap $first $top 1 $y
    hline m2 $reach($gate) $first $y
    if {$source eq "vss"} {
        for {set k 2} {$k <= $nf} {incr k 4} {
            stack [stripe $first $l $k] [expr {$top - 2.5}] 2 5
        }
    }
    foreach net [list $source $drain $gate] {
        if {$reach($net) ne ""} {
            lappend ::under_y($net) [expr {$top - 2.5}] [expr {$top + 0.4}]
        }
    }
}

set row 0
foreach top {6.5 12.5 18.5 24.5} {
    under_row sg13_lv_nmos M14_$row $top 2.35 16 vss ndrive vbnd
    incr row
}
under_row sg13_lv_nmos M13_0 31.0 0.5 32 ndrive vbnd vcnr
under_row sg13_lv_nmos M13_1 37.0 0.5 32 ndrive vbnd vcnr
under_row sg13_lv_nmos M15_0 43.0 2.35 16 vss vcnb vcnb
under_row sg13_lv_nmos M15_1 49.0 2.35 16 vss vcnb vcnb

# ties between the rows, up to the bottom plate
foreach y {26.0 50.6} {
    tie_strip psd psc 85.0 $y 131.0 [expr {$y + 0.6}]
    for {set x 88.0} {$x < 130.0} {set x [expr {$x + 6.0}]} {
        stack $x [expr {$y + 0.3}] 1 5
    }
}

# verticals at the left of the rows
vline m3 $ndrive_x 6.0 34.5
vline m3 $vcnb_x 40.35 49.4
vline m3 $vbnd_x 6.75 60.3
vline m3 $vcnr_x 31.25 $vcnr_y
foreach {top} {6.5 12.5 18.5 24.5} {
    square via2 $vbnd_x [expr {$top + 0.4}] 0.1
    square via2 $ndrive_x [expr {$top - 0.5}] 0.1
}
foreach {top} {31.0 37.0} {
    square via2 $vcnr_x [expr {$top + 0.4}] 0.1
    square via2 $ndrive_x [expr {$top - 2.5}] 0.1
    square via2 $vbnd_x [expr {$top - 0.5}] 0.1
}
foreach {top} {43.0 49.0} {
    square via2 $vcnb_x [expr {$top + 0.4}] 0.1
    square via2 $vcnb_x [expr {$top - 0.5}] 0.1
}

# R1's vbnd end, and R4's vcnb end on the metal2 of M15's first drain strap
stack 78.9 $r1_top 2 3
hline m3 78.9 $vbnd_x $r1_top
stack $vbnd_x $r1_top 2 3
set r4_bottom [expr {48.0 - 5.24}]
set r4_top [expr {48.0 + 5.24}]
hline m2 78.2 $vcnb_x $r4_bottom

# vbnd out to the right column on the last M14 row's gate line
gate_tap [stripe $under_first 2.35 16] 24.5 1 24.9
hline m2 129.7 150.2 24.9

# ---------------------------------------------------------------------------
# pmos mirror row on vdda, M10 between its two copies, every device the same way up
set pmos_w 4
ganged sg13_lv_pmos M23 0.0 $pmos_top 0 2 0.13 10
ganged sg13_lv_pmos M12 7.0 $pmos_top 0 $pmos_w 1 32
ganged sg13_lv_pmos M10 53.5 $pmos_top 0 $pmos_w 1 8
ganged sg13_lv_pmos M11 67.0 $pmos_top 0 $pmos_w 1 64
rect nwell -1.0 59.0 156.5 66.2

# drains on the lower strap, sources on the upper one
set drain_y [expr {$pmos_bottom + 0.5}]
set source_y [expr {$pmos_top - 0.5}]
foreach {first nf} {7.0 32 53.5 8 67.0 64} {
    strap $first 1 $nf 1 $drain_y
    strap $first 1 $nf 0 $source_y
    for {set k 0} {$k <= $nf} {incr k 8} {
        gate_tap [stripe $first 1 $k] $pmos_top 1 $pgate_y
    }
}
hline m2 7.0 157.0 $pgate_y

# vdda tie and rail over the row, sources up to it
tie_strip nsd nsc -0.5 65.1 156.0 65.7
hline m2 $left_edge 159.7 $vdda_y 0.3
for {set x 0.0} {$x < 155.5} {set x [expr {$x + 2.0}]} {
    square via1 $x $vdda_y 0.1
}
proc vdda_jumper {x} {
    stack $x $::source_y 2 3
    vline m3 $x $::source_y $::vdda_y
    stack $x $::vdda_y 2 3
}
foreach {first nf} {7.0 32 53.5 8 67.0 64} {
    for {set k 2} {$k <= $nf} {incr k 4} {
        set x [stripe $first 1 $k]
        set clear 1
        foreach busy {26.0 81.6 83.2 115.64 57.64 137.2 142.01 145.4} {
            if {abs($x - $busy) < 1.0} {
                set clear 0
            }
        }
        if {$clear} {
            vdda_jumper $x
        }
    }
}

# M10 is the diode, M12 drives vcnd and M11 vbnd
vline m3 57.64 $drain_y $pgate_y
square via2 57.64 $drain_y 0.1
square via2 57.64 $pgate_y 0.1
stack 26.0 $drain_y 2 3
square via2 $vbnd_x $drain_y 0.1

# input switch pmos half: iref on the lower strap, vcnr on the upper one, enb on the gate
set m23_drain [expr {$pmos_top - 1.5}]
strap 0.0 0.13 10 1 $m23_drain
strap 0.0 0.13 10 0 $source_y
gate_tap 0.0 $pmos_top 1 $pgate_y
hline m2 0.0 -0.4 $pgate_y
set iref_x [stripe 0.0 0.13 3]
set m23_vcnr_x [stripe 0.0 0.13 8]
stack $iref_x $m23_drain 2 3
stack $m23_vcnr_x $source_y 2 3

# ---------------------------------------------------------------------------
# reference row
# M7, M8 and M9 share one row at L = 2.35 um: two 13-finger halves mirrored about M7's
# odd finger at the centre, so the three centroids coincide. Pairs of fingers share a
# drain, outer to inner 7 8 7 9 8 7 on each side, and the end finger of each half is a
# dummy with its gate and both sides on vss.
set vss_strap 68.2
set n9_strap 68.9
set n8_strap 69.6
set nref_strap 70.3
set half_left 35.5
set centre_first 71.99
set half_right 75.72
set ref_l 2.35
ganged sg13_lv_nmos M7M8M9_left $half_left $ref_top 0 3 $ref_l 13 conn_gates 0
ganged sg13_lv_nmos M7_centre $centre_first $ref_top 0 3 $ref_l 1
ganged sg13_lv_nmos M7M8M9_right $half_right $ref_top 0 3 $ref_l 13 conn_gates 0
set strap_y(7) $nref_strap
set strap_y(8) $n8_strap
set strap_y(9) $n9_strap
set strap_y(vss) $vss_strap
set pairs {7 8 7 9 8 7}
for {set k 0} {$k <= 13} {incr k} {
    set net vss
    if {$k % 2 == 0 && $k >= 2 && $k <= 12} {
        set net [lindex $pairs [expr {$k / 2 - 1}]]
    }
    square via1 [stripe $half_left $ref_l $k] $strap_y($net) 0.1
    square via1 [stripe $half_right $ref_l [expr {13 - $k}]] $strap_y($net) 0.1
}
square via1 $centre_first $vss_strap 0.1
square via1 [stripe $centre_first $ref_l 1] $nref_strap 0.1
set ref_right [stripe $half_right $ref_l 13]
hline m2 $half_left $ref_right $vss_strap
set gate_low [expr {$ref_top + 0.14}]
set gate_high [expr {$ref_top + 0.3}]
rect m1 [expr {[stripe $half_left $ref_l 1] + 0.19}] $gate_low [expr {[stripe $half_right $ref_l 12] - 0.19}] $gate_high
rect m1 [expr {$half_left - 0.13}] [expr {$ref_top - 0.2}] [expr {$half_left + 0.4}] $gate_high
rect m1 [expr {$ref_right - 0.4}] [expr {$ref_top - 0.2}] [expr {$ref_right + 0.13}] $gate_high
foreach x {40.0 55.0 73.355 90.0 105.0} {
    gate_tap $x $ref_top 1 $vbnr_y
}
foreach x [list $half_left $centre_first $ref_right] {
    stack $x $vss_strap 2 3
    vline m3 $x $vss_strap 73.2
    stack $x 73.2 2 3
}

# the row's vss straight down between the capacitors to the bottom rail
vline m3 $centre_first 0.6 $vss_strap

# cascodes: M6 on nref left of the row, M24 on n8 and M25 on n9 right of it
ganged sg13_lv_nmos M6 21.5 $ref_top 0 3 0.5 13
ganged sg13_lv_nmos M24 113.0 $ref_top 0 3 0.5 8
ganged sg13_lv_nmos M25 122.0 $ref_top 0 3 0.5 4
strap 21.5 0.5 13 0 $nref_strap $ref_right
strap 21.5 0.5 13 1 $n9_strap
strap 113.0 0.5 8 0 $n8_strap $half_left
strap 113.0 0.5 8 1 $vss_strap
strap 122.0 0.5 4 0 $n9_strap $half_left
strap 122.0 0.5 4 1 $nref_strap $right_edge
foreach first {21.5 113.0 122.0} {
    gate_tap $first $ref_top 1 $vcnr_y
}
set m6_vbnr [stripe 21.5 0.5 13]
stack $m6_vbnr $n9_strap 2 3
vline m3 $m6_vbnr $n9_strap $vbnr_y
stack $m6_vbnr $vbnr_y 2 3
set pgate_drop [stripe 113.0 0.5 3]
stack $pgate_drop $vss_strap 2 3
vline m3 $pgate_drop $pgate_y $vss_strap
stack $pgate_drop $pgate_y 2 3

# input switch nmos half: vcnr on the lower strap, iref on the upper one, en on the gate
ganged sg13_lv_nmos M5 0.0 $ref_top 0 2 0.13 10
strap 0.0 0.13 10 0 [expr {$ref_top - 1.5}]
strap 0.0 0.13 10 1 $nref_strap
gate_tap 0.0 $ref_top 1 $vbnr_y
hline m2 0.0 -1.1 $vbnr_y
stack $m23_vcnr_x [expr {$ref_top - 1.5}] 2 3
vline m3 $m23_vcnr_x $source_y $vcnr_y
stack $m23_vcnr_x $vcnr_y 2 3
stack $iref_x $nref_strap 2 3
vline m3 $iref_x $m23_drain $top_edge

# iref to the reference cascodes' gate
device rppd R2 12.2 69.3 90 w 1 l 9.5 bar 0 guard 0
stack 7.21 69.3 2 3
vline m3 7.21 69.3 $vcnr_y
stack 7.21 $vcnr_y 2 3
stack 17.19 69.3 2 3
vline m3 17.19 69.3 $vbnr_y
stack 17.19 $vbnr_y 2 3

# vbnr pull-down, flipped so its gate faces down to the enb line
ganged sg13_lv_nmos M20 19.0 69.8 1 1 0.13 1
extend 19.0 70.7 72.9
stack 19.51 70.3 1 3
vline m3 19.51 70.3 $vbnr_y
stack 19.51 $vbnr_y 2 3
gate_tap 19.255 69.8 -1 69.0
hline m2 19.255 18.3 69.0
stack 18.3 69.0 2 3

# gate lines
hline m2 17.19 $ref_right $vbnr_y
hline m2 $m23_vcnr_x 122.0 $vcnr_y
square via2 $vcnr_x $vcnr_y 0.1

# top tie and vss rail
tie_strip psd psc -1.0 $top_tie 161.88 [expr {$top_tie + 0.6}]
hline m2 -1.0 161.88 73.2 0.3
for {set x 0.0} {$x < 161.5} {set x [expr {$x + 2.0}]} {
    if {abs($x - $iref_x) > 0.5} {
        square via1 $x 73.2 0.1
    }
}

# ---------------------------------------------------------------------------
# channel tracks on metal4 between the capacitors and the pmos row
lassign $channel vcnd_track enb_track fastb_track fast_track en_track
hline m4 26.0 78.2 $vcnd_track
hline m4 -0.4 138.01 $enb_track
hline m4 6.04 149.01 $fastb_track
hline m4 12.0 160.5 $fast_track
hline m4 -1.1 161.2 $en_track
proc track_drop {x y1 y2} {
    vline m3 $x $y1 $y2
    stack $x $y2 3 4
}
track_drop -0.4 $pgate_y $enb_track
stack -0.4 $pgate_y 2 3
track_drop -1.1 $vbnr_y $en_track
stack -1.1 $vbnr_y 2 3
track_drop 18.3 69.0 $enb_track
square via3 26.0 $vcnd_track 0.1
square m4 26.0 $vcnd_track 0.2

# R4's vcnd end up to its track
stack 78.2 $r4_top 2 4
vline m4 78.2 $r4_top $vcnd_track

# ---------------------------------------------------------------------------
# vcn filter resistor, four 30 um bars in series beside the vcn capacitor, both ends at the top
set r3_y 22.0
set r3_bottom [expr {$r3_y - 15.24}]
set r3_top [expr {$r3_y + 15.24}]
set segment 0
foreach x {26.0 27.5 29.0 30.5} {
    device rppd R3_$segment $x $r3_y 0 w 0.5 l 30 bar 0 guard 0
    incr segment
}
hline m2 26.0 27.5 $r3_bottom 0.18
hline m2 27.5 29.0 $r3_top 0.18
hline m2 29.0 30.5 $r3_bottom 0.18
stack 26.0 $r3_top 2 3
vline m3 26.0 $r3_top $drain_y

# vcn capacitor's top plate down beside it, to R3 and the bypass switches
plate_drop 31.6 35.5 33.0 38.5 31.2 36.5
stack 30.5 $r3_top 2 4
hline m4 30.5 31.6 $r3_top
stack 20.0 44.5 2 4
vline m4 20.0 44.5 $r3_top
hline m4 20.0 30.5 $r3_top

# vcn bypass and pull-down, vcnd on the upper strap and vcn on the lower one
ganged sg13_lv_pmos M26 4.0 48.0 0 4 0.13 4
ganged sg13_lv_nmos M31 12.0 48.0 0 4 0.13 2
ganged sg13_lv_nmos M21 16.0 48.0 0 0.5 1 1
rect nwell 2.8 43.2 7.3 50.3
tie_strip nsd nsc 3.3 49.2 6.8 49.8
strap 4.0 0.13 4 0 47.5 26.0
strap 4.0 0.13 4 1 44.5 20.0
strap 12.0 0.13 2 1 47.5
strap 12.0 0.13 2 0 44.5
square via1 4.0 49.5 0.1
vline m2 4.0 47.5 49.5
square via2 26.0 47.5 0.1
gate_tap 6.04 48.0 1 48.6
track_drop 6.04 48.6 $fastb_track
stack 6.04 48.6 2 3
gate_tap 12.0 48.0 1 48.6
track_drop 12.0 48.6 $fast_track
stack 12.0 48.6 2 3
set m21_gate [gate_x 16.0 1 0]
gate_tap $m21_gate 48.0 1 48.6
track_drop $m21_gate 48.6 $enb_track
stack $m21_gate 48.6 2 3
extend 16.0 47.57 41.6
extend 17.38 47.57 44.3
square via1 17.38 44.5 0.1

# left tie, down to the bottom rail
tie_strip psd psc -1.0 41.0 24.0 41.6
stack -0.6 41.3 1 3
vline m3 -0.6 0.6 41.3
for {set x 2.0} {$x < 24.0} {set x [expr {$x + 4.0}]} {
    stack $x 41.3 1 2
}

# ---------------------------------------------------------------------------
# vbn bypass and pull-down beside the vbn capacitor
plate_drop 134.6 44.0 136.0 47.0 131.0 136.4
set vbnd_right 150.2
set bypass_n_y 40.9
set enb_y 41.6
set bypass_p_y 42.9
ganged sg13_lv_nmos M16 137.0 40.0 0 4 0.13 9
ganged sg13_lv_nmos M18 143.5 40.0 0 0.5 1 1
ganged sg13_lv_nmos M19 146.5 40.0 0 2 0.13 1
ganged sg13_lv_pmos M17 137.0 44.0 1 4 0.13 10
rect nwell 136.0 42.8 143.6 50.4
tie_strip nsd nsc 136.6 48.9 142.9 49.5

# vbn on the outer straps, vbnd on the inner ones and the pmos well
strap 137.0 0.13 9 0 36.5 135.3
hline m2 137.0 145.0 36.5
strap 137.0 0.13 9 1 39.7 $vbnd_right
square via1 143.5 39.7 0.1
extend 143.5 39.57 39.2
square via1 147.01 39.7 0.1
extend 144.88 39.57 36.3
square via1 144.88 36.5 0.1
strap 137.0 0.13 10 1 44.5 135.3
strap 137.0 0.13 10 0 47.5 $vbnd_right
square via1 137.0 49.2 0.1
vline m2 137.0 47.5 49.2
stack 135.3 36.5 2 3
stack 135.3 44.5 2 3
vline m3 135.3 36.5 45.5
stack 135.3 45.5 3 4
foreach y {24.9 39.7 47.5} {
    stack $vbnd_right $y 2 3
}
vline m3 $vbnd_right 24.9 47.5

# gates: bypass_n, enb and bypass_p lines between the rows
gate_tap 137.0 40.0 1 $bypass_n_y
gate_tap [gate_x 143.5 1 0] 40.0 1 $enb_y
gate_tap [gate_x 146.5 0.13 0] 40.0 1 $enb_y
gate_tap 137.0 44.0 -1 $bypass_p_y

# tie under the row, up to the bottom plate
extend 146.5 38.07 34.6
tie_strip psd psc 132.6 34.0 150.0 34.6
stack 133.1 34.3 1 5
for {set x 139.0} {$x < 150.0} {set x [expr {$x + 4.0}]} {
    stack $x 34.3 1 2
}

# ---------------------------------------------------------------------------
# enable and fast logic, bypass gate drive: nmos below facing flipped pmos across a channel
set logic_n 10.0
set logic_p 12.0
set output_y 10.6
set input_y 11.4
proc logic_pair {pmos nmos first w_p w_n} {
    if {$pmos ne ""} {
        ganged sg13_lv_pmos $pmos $first $::logic_p 1 $w_p 0.13 1
    }
    if {$nmos ne ""} {
        ganged sg13_lv_nmos $nmos $first $::logic_n 0 $w_n 0.13 1
    }
}

# an inverter's input landing left of its source, the output on metal2 from drain to drain
proc inverter {first} {
    set landing [expr {$first - 0.6}]
    set drain [expr {$first + 0.51}]
    rect m1 [expr {$landing - 0.2}] [expr {$::logic_n + 0.14}] [expr {$first + 0.385}] [expr {$::logic_p - 0.14}]
    stack $landing $::input_y 1 3
    square via1 $drain [expr {$::logic_n - 0.25}] 0.1
    square via1 $drain [expr {$::logic_p + 0.25}] 0.1
    vline m2 $drain [expr {$::logic_n - 0.25}] [expr {$::logic_p + 0.25}]
    square via2 $drain $::output_y 0.1
    square m3 $drain $::output_y 0.2
    extend $first [expr {$::logic_n - 0.43}] 0.9
    return [list $landing $drain]
}

logic_pair M1 M2 137.5 1 0.5
logic_pair M27 M28 139.5 1 0.5
logic_pair M22 "" 141.5 2 0
ganged sg13_lv_pmos M32 146.0 $logic_p 1 0.5 0.5 1
ganged sg13_lv_nmos M33 146.0 $logic_n 0 1 0.13 1
logic_pair M3 M4 148.5 1 0.5
logic_pair M35 M36 152.5 1 0.5
logic_pair M37 M38 154.5 1 0.5
logic_pair M34 "" 158.5 2 0

# wells and their ties: vdda, vddd, clamp, clamp_mid
set tap_y 15.0
foreach {x1 x2} {136.7 143.0 144.9 150.0 151.8 156.0 157.8 159.5} {
    rect nwell $x1 11.2 $x2 16.2
    tie_strip nsd nsc [expr {$x1 + 0.4}] $tap_y [expr {$x2 - 0.4}] [expr {$tap_y + 0.6}]
}
foreach x {137.5 139.5 141.5 146.0 148.5 152.5 154.5 158.5} {
    extend $x [expr {$logic_p + 0.07}] $tap_y
}

lassign [inverter 137.5] en_landing enb_drain
lassign [inverter 139.5] enb_landing en_a_drain
lassign [inverter 148.5] fast_landing fastb_drain
lassign [inverter 152.5] fastb_landing bypass_n_drain
lassign [inverter 154.5] fast_landing_2 bypass_p_drain

# en_a to M22's gate, M22's drain up to pgate
set en_a_landing 140.9
rect m1 [expr {$en_a_landing - 0.2}] 11.0 [expr {141.5 + 0.385}] [expr {$logic_p - 0.14}]
stack $en_a_landing $input_y 1 3
stack 142.01 [expr {$logic_p + 0.25}] 1 3
vline m3 142.01 [expr {$logic_p + 0.25}] $pgate_y
square via2 142.01 $pgate_y 0.1

# clamp: M33's drain and gate and M32's drain, out to the clamp well's tie
square via1 146.51 [expr {$logic_n - 0.25}] 0.1
square via1 146.88 [expr {$logic_p + 0.25}] 0.1
vline m2 146.51 [expr {$logic_n - 0.25}] 11.0
hline m2 146.51 146.88 11.0
vline m2 146.88 11.0 13.5
gate_tap 146.255 $logic_n 1 10.55
hline m2 146.88 152.8 13.5
vline m2 152.8 13.5 15.3
square via1 152.8 15.3 0.1

# ivlow on M32's gate, landing left of it
rect m1 145.2 11.2 [expr {146.44 + 0.15}] [expr {$logic_p - 0.14}]
stack 145.4 11.5 1 3
vline m3 145.4 11.5 $nref_strap
stack 145.4 $nref_strap 2 3

# clamp_mid: M33's source over to the M34 well's tie
extend 146.0 9.07 7.8
square via1 146.0 8.0 0.1
hline m2 146.0 157.8 8.0
stack 157.8 8.0 2 3
vline m3 157.8 8.0 15.3
hline m3 157.8 158.7 15.3
stack 158.7 15.3 1 3

# M34: gate and drain on vss, down to the bottom tie
rect m1 158.125 0.9 158.66 [expr {$logic_p - 0.14}]
square via1 159.01 [expr {$logic_p + 0.25}] 0.1
vline m2 159.01 11.5 [expr {$logic_p + 0.25}]
hline m2 158.5 159.01 11.5
square via1 158.5 11.5 0.1

# en and fast in from the right edge
hline m3 $en_landing $right_edge 5.0
vline m3 $en_landing 5.0 $input_y
hline m3 $fast_landing $right_edge 5.8
vline m3 $fast_landing 5.8 $input_y
vline m3 $fast_landing_2 5.8 $input_y
stack 161.2 5.0 3 4
vline m4 161.2 5.0 $en_track
stack 160.5 5.8 3 4
vline m4 160.5 5.8 $fast_track

# local connections in the channel
hline m3 $enb_drain $enb_landing $input_y
vline m3 $enb_drain $output_y $input_y
hline m3 $en_a_drain $en_a_landing $input_y
vline m3 $en_a_drain $output_y $input_y
hline m3 $fastb_drain $fastb_landing $input_y
vline m3 $fastb_drain $output_y $input_y

# up to the lines above: enb, fastb, bypass_n and bypass_p
vline m3 $enb_drain $output_y $enb_track
stack $enb_drain $enb_y 2 3
hline m2 $enb_drain 146.755 $enb_y
stack $enb_drain $enb_track 3 4
vline m3 $fastb_drain $output_y $fastb_track
stack $fastb_drain $fastb_track 3 4
vline m3 $bypass_n_drain $output_y $bypass_n_y
stack $bypass_n_drain $bypass_n_y 2 3
hline m2 137.0 $bypass_n_drain $bypass_n_y
vline m3 $bypass_p_drain $output_y $bypass_p_y
stack $bypass_p_drain $bypass_p_y 2 3
hline m2 137.0 $bypass_p_drain $bypass_p_y

# vdda up to the rail, vddd out to the right edge
stack 137.2 15.3 1 3
vline m3 137.2 15.3 $vdda_y
stack 137.2 $vdda_y 2 3
for {set x 145.5} {$x < 150.0} {set x [expr {$x + 1.5}]} {
    square via1 $x 15.3 0.1
}
hline m2 145.5 149.5 15.3
vline m2 145.5 15.3 16.6
hline m2 145.5 $right_edge 16.6

# ports, in the schematic's order
label_port vdda m2 $left_edge [expr {$vdda_y - 0.3}] [expr {$left_edge + 0.3}] [expr {$vdda_y + 0.3}]
label_port vddd m2 [expr {$right_edge - 0.3}] 16.45 $right_edge 16.75
label_port vss m4 [expr {$vss_pin - 0.3}] 0 [expr {$vss_pin + 0.3}] 0.3
label_port iref m3 [expr {$iref_x - 0.15}] [expr {$top_edge - 0.3}] [expr {$iref_x + 0.15}] $top_edge
label_port en m3 [expr {$right_edge - 0.3}] 4.85 $right_edge 5.15
label_port fast m3 [expr {$right_edge - 0.3}] 5.65 $right_edge 5.95
label_port vbn m4 [expr {$vbn_pin - 0.4}] 0 [expr {$vbn_pin + 0.4}] 0.3
label_port vcn m4 [expr {$vcn_pin - 0.4}] 0 [expr {$vcn_pin + 0.4}] 0.3
label_port ivlow m2 [expr {$right_edge - 0.3}] [expr {$nref_strap - 0.15}] $right_edge [expr {$nref_strap + 0.15}]

write_layout $build bias
quit -noprompt
