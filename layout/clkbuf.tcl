drc off
set build [file normalize build/layout/clkbuf]
file mkdir $build
source layout/paint.tcl

# The devices sit under the MIM's bottom left corner, which keeps the cell to the MIM's size
# and puts the clock driver 3 um from the clk_l pin. M12's source rail meets the drop from
# the top plate beside the MIM, at the vlow pin.

# rows (um)
set tie_bottom 0.5
set nmos_top 4.0
set channel 5.0
set pmos_bottom 6.0
set vddd_tie 8.8
set vss_tie 10.6
set vlow_tie 12.5
set clamp_top 16.0
set top_tie 17.2
set tie_height 0.8

# MIM and tie ring
set mim_left 3.6
set mim_bottom 0.4
set mim_plate 59.2
set cell_width [expr {$mim_left + $mim_plate + 0.4}]
set ring_right 43.8

# first stripe of each device column
set driver_x 2.8
set inverter_x 8.0
set nand_x 11.6
set switch_x 14.6
set mirror_x 16.8
set clamp_x 2.8

# via arrays from metal 'from' up to metal 'to' over a box, with metal around each
proc stack_box {x1 y1 x2 y2 from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc stripe {first l k} {
    expr {$first + $k * [pitch $l]}
}


# metal1 stripe lengthened from its diffusion end to y
proc extend {x from to} {
    rect m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
}

proc gate_x {first l k} {
    expr {[stripe $first $l $k] + [pitch $l] / 2.0}
}

load clkbuf -silent

# clock driver: M7 over M8, then M5 over M6, gates facing across the channel
transistor sg13_lv_nmos M8 $driver_x $nmos_top 0 1 0.13 6 conn_gates 1
transistor sg13_lv_pmos M7 $driver_x $pmos_bottom 1 2 0.13 6 conn_gates 1
transistor sg13_lv_nmos M6 $inverter_x $nmos_top 0 1 0.13 2 conn_gates 1
transistor sg13_lv_pmos M5 $inverter_x $pmos_bottom 1 2 0.13 2 conn_gates 1

# nand: M3 and M4 share the stack node, M1 and M2 the gated node
transistor sg13_lv_nmos M3M4 $nand_x $nmos_top 0 2 0.13 2
transistor sg13_lv_pmos M1M2 $nand_x $pmos_bottom 1 2 0.13 2

# power-down switch and the ivlow mirror, M9 as the two middle fingers of M10
transistor sg13_lv_pmos M11 $switch_x $pmos_bottom 1 1 0.13 1
transistor sg13_lv_pmos M9M10 $mirror_x $pmos_bottom 1 1 0.5 28 conn_gates 1

# vlow clamp in its own well
transistor sg13_lv_pmos M12 $clamp_x $clamp_top 0 2 0.13 50 conn_gates 1

# MIM, top plate on vlow
# The generator clips a side to 30 um unless its limits are raised. The deck allows up to
# 5625 um2 a device.
set half [expr {$mim_plate / 2.0}]
device cap_cmim C1 [expr {$mim_left + $half}] [expr {$mim_bottom + $half}] 0 w 58 l 58 wmax 60 lmax 60

# wells
set well_right [expr {[stripe $mirror_x 0.5 28] + 0.75}]
set clamp_right [expr {[stripe $clamp_x 0.13 50] + 0.8}]
rect nwell 2.0 [expr {$pmos_bottom - 0.8}] $well_right [expr {$vddd_tie + $tie_height + 0.4}]
rect nwell 2.0 [expr {$vlow_tie - 0.3}] $clamp_right [expr {$clamp_top + 0.6}]

# tie ring on vss, and the vss strip between the two wells
set top_edge [expr {$top_tie + $tie_height}]
tie_strip psd psc 0.5 $tie_bottom $ring_right [expr {$tie_bottom + 1.0}]
tie_strip psd psc 0.5 $vss_tie $ring_right [expr {$vss_tie + $tie_height}]
tie_strip psd psc 0.5 $top_tie $ring_right $top_edge
tie_strip psd psc 0.5 $tie_bottom 1.3 $top_edge
tie_strip psd psc [expr {$ring_right - 0.8}] $tie_bottom $ring_right $top_edge

# well ties
tie_strip nsd nsc 2.5 $vddd_tie [expr {$well_right - 0.5}] [expr {$vddd_tie + $tie_height}]
tie_strip nsd nsc 2.6 $vlow_tie [expr {$clamp_right - 0.6}] [expr {$vlow_tie + $tie_height}]

# sources to the rails
set rail_n [expr {$tie_bottom + 1.0}]
set rail_p $vddd_tie
foreach k {0 2 4 6} {
    extend [stripe $driver_x 0.13 $k] [expr {$nmos_top - 1.0 + 0.07}] $rail_n
    extend [stripe $driver_x 0.13 $k] [expr {$pmos_bottom + 2.0 - 0.07}] $rail_p
}
foreach k {0 2} {
    extend [stripe $inverter_x 0.13 $k] [expr {$nmos_top - 1.0 + 0.07}] $rail_n
    extend [stripe $inverter_x 0.13 $k] [expr {$pmos_bottom + 2.0 - 0.07}] $rail_p
}
extend [stripe $nand_x 0.13 2] [expr {$nmos_top - 2.0 + 0.07}] $rail_n
extend [stripe $nand_x 0.13 0] [expr {$pmos_bottom + 2.0 - 0.07}] $rail_p
extend [stripe $nand_x 0.13 2] [expr {$pmos_bottom + 2.0 - 0.07}] $rail_p
extend $switch_x [expr {$pmos_bottom + 1.0 - 0.07}] $rail_p
for {set k 1} {$k < 28} {incr k 2} {
    extend [stripe $mirror_x 0.5 $k] [expr {$pmos_bottom + 1.0 - 0.07}] $rail_p
}

# inverter gates: one metal1 block across the channel, input landing on its right
set gate_low [expr {$nmos_top + 0.14}]
set gate_high [expr {$pmos_bottom - 0.14}]
foreach {first landing} [list $driver_x 6.7 $inverter_x 9.9] {
    rect m1 $first $gate_low [expr {$landing + 0.2}] $gate_high
    stack $landing $channel 1 3
}

# inverter drains: metal2 from the nmos to the pmos drain, via2 on the channel track
set nmos_drain [expr {$nmos_top - 0.5}]
set pmos_drain [expr {$pmos_bottom + 1.0}]
foreach {first k} [list $driver_x 1 $driver_x 3 $driver_x 5 $inverter_x 1] {
    set x [stripe $first 0.13 $k]
    square via1 $x $nmos_drain 0.1
    square via1 $x $pmos_drain 0.1
    rect m2 [expr {$x - 0.15}] [expr {$nmos_drain - 0.15}] [expr {$x + 0.15}] [expr {$pmos_drain + 0.15}]
    square via2 $x $channel 0.1
}

# channel track on metal3: clk_l out to the left edge, clk_mid and gated to the next stage
set track_low [expr {$channel - 0.2}]
set track_high [expr {$channel + 0.2}]
rect m3 0 $track_low [expr {[stripe $driver_x 0.13 5] + 0.2}] $track_high
rect m3 6.5 $track_low [expr {[stripe $inverter_x 0.13 1] + 0.2}] $track_high

# nand gates: a bar from each nmos gate to the pmos gate above
set clk_gate [gate_x $nand_x 0.13 0]
set en_gate [gate_x $nand_x 0.13 1]
foreach x [list $clk_gate $en_gate] {
    rect m1 [expr {$x - 0.13}] $gate_low [expr {$x + 0.13}] $gate_high
}

# gated: nmos drain on stripe 0, pmos drain on stripe 1
set gated_x $nand_x
set nand_drain [expr {$nmos_top - 1.0}]
square via1 $gated_x $nand_drain 0.1
square via1 [stripe $nand_x 0.13 1] $pmos_drain 0.1
rect m2 [expr {$gated_x - 0.15}] [expr {$nand_drain - 0.15}] [expr {$gated_x + 0.15}] [expr {$pmos_drain + 0.15}]
rect m2 [expr {$gated_x - 0.15}] [expr {$pmos_drain - 0.15}] [expr {[stripe $nand_x 0.13 1] + 0.15}] [expr {$pmos_drain + 0.15}]
square via2 $gated_x $channel 0.1
rect m3 9.7 $track_low [expr {$gated_x + 0.2}] $track_high

# clk and en up from the bottom edge, clk landing left of the nand and en right of it
set clk_x [expr {$nand_x - 0.8}]
set en_x [expr {[stripe $nand_x 0.13 2] + 0.8}]
set switch_gate [gate_x $switch_x 0.13 0]
rect m1 [expr {$clk_x - 0.16}] [expr {$channel - 0.15}] [expr {$clk_gate + 0.13}] [expr {$channel + 0.15}]
rect m1 [expr {$en_gate - 0.13}] [expr {$channel - 0.15}] [expr {$switch_gate + 0.13}] [expr {$channel + 0.15}]
rect m1 [expr {$switch_gate - 0.13}] [expr {$channel - 0.15}] [expr {$switch_gate + 0.13}] $gate_high
foreach x [list $clk_x $en_x] {
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$channel + 0.2}]
    stack $x $channel 1 2
}

# ivlow: M11 drain, M9 drain and the mirror gates on one metal2 line up from the bottom edge
set m9_x [stripe $mirror_x 0.5 14]
set mirror_drain [expr {$pmos_bottom + 0.5}]
set m11_x [stripe $switch_x 0.13 1]
square via1 $m11_x $mirror_drain 0.1
rect m2 [expr {$m11_x - 0.15}] [expr {$channel - 0.2}] [expr {$m11_x + 0.15}] [expr {$mirror_drain + 0.15}]
square via2 $m11_x $channel 0.1
rect m3 [expr {$m11_x - 0.2}] $track_low [expr {$m9_x + 0.2}] $track_high
rect m1 [expr {$m9_x - 0.2}] [expr {$channel - 0.2}] [expr {$m9_x + 0.2}] $gate_high
rect m2 [expr {$m9_x - 0.15}] 0 [expr {$m9_x + 0.15}] [expr {$mirror_drain + 0.15}]
square via1 $m9_x $channel 0.1
square via2 $m9_x $channel 0.1
square via1 $m9_x $mirror_drain 0.1

# M10 drains on a metal3 strap, up to the vlow rail on metal2 from the first stripe
for {set k 0} {$k <= 28} {incr k 2} {
    if {$k == 14} {
        continue
    }
    set x [stripe $mirror_x 0.5 $k]
    square via1 $x $mirror_drain 0.1
    square via2 $x $mirror_drain 0.1
    rect m2 [expr {$x - 0.15}] [expr {$mirror_drain - 0.3}] [expr {$x + 0.15}] [expr {$mirror_drain + 0.3}]
}
rect m3 [expr {$mirror_x - 0.15}] [expr {$mirror_drain - 0.15}] [expr {[stripe $mirror_x 0.5 28] + 0.15}] [expr {$mirror_drain + 0.15}]
rect m2 [expr {$mirror_x - 0.15}] [expr {$mirror_drain - 0.3}] [expr {$mirror_x + 0.15}] [expr {$vlow_tie + 0.7}]

# clamp: odd stripes and the gates to the vss block over them, even stripes down to the vlow tie
set clamp_bottom [expr {$clamp_top - 2.0}]
for {set k 0} {$k <= 50} {incr k} {
    set x [stripe $clamp_x 0.13 $k]
    if {$k % 2} {
        extend $x [expr {$clamp_top - 0.07}] [expr {$clamp_top + 0.14}]
    } else {
        extend $x [expr {$clamp_bottom + 0.07}] [expr {$vlow_tie + $tie_height}]
    }
}
rect m1 $clamp_x [expr {$clamp_top + 0.14}] [stripe $clamp_x 0.13 50] $top_tie

# vlow rail: metal1 tie, metal2 and metal3 strapped, metal3 out to the pin
set vlow_right [expr {$clamp_right - 0.6}]
rect m2 2.6 [expr {$vlow_tie - 0.2}] $vlow_right [expr {$vlow_tie + $tie_height + 0.2}]
rect via1 2.8 [expr {$vlow_tie + 0.1}] [expr {$vlow_right - 0.2}] [expr {$vlow_tie + $tie_height - 0.1}]
rect m3 0 [expr {$vlow_tie - 0.3}] $vlow_right [expr {$vlow_tie + $tie_height + 0.3}]
rect via2 2.8 [expr {$vlow_tie - 0.1}] [expr {$vlow_right - 0.2}] [expr {$vlow_tie + $tie_height + 0.1}]

# vlow up to the top plate beside the MIM: metal4, a metal5 island and TopMetal1
set drop_low [expr {$vlow_tie - 0.6}]
set drop_high [expr {$vlow_tie + $tie_height + 0.6}]
rect m3 0 [expr {$drop_low - 0.2}] 3.0 [expr {$drop_high + 0.2}]
rect m4 0.2 [expr {$drop_low - 0.2}] 3.0 [expr {$drop_high + 0.2}]
rect m5 0.2 [expr {$drop_low - 0.2}] 3.0 [expr {$drop_high + 0.2}]
rect via3 0.4 $drop_low 2.8 $drop_high
rect via4 0.4 $drop_low 2.8 $drop_high
rect via5 0.4 $drop_low 2.8 $drop_high
rect m6 0 [expr {$drop_low - 0.4}] [expr {$mim_left + 2.0}] [expr {$drop_high + 0.4}]

# vddd rail on metal3 over its tie
set vddd_mid [expr {$vddd_tie + $tie_height / 2.0}]
rect m3 0 [expr {$vddd_mid - 0.6}] $cell_width [expr {$vddd_mid + 0.6}]
for {set x 3.5} {$x < $well_right - 1.0} {set x [expr {$x + 2.5}]} {
    if {abs($x - $mirror_x) < 1.0} {
        continue
    }
    stack_box [expr {$x - 0.4}] [expr {$vddd_mid - 0.2}] [expr {$x + 0.4}] [expr {$vddd_mid + 0.2}] 1 3
}

# vss rail on metal3 over the top tie, every vss tie up to the MIM's bottom plate
set vss_mid [expr {$top_tie + $tie_height / 2.0}]
rect m2 0.5 $top_tie $ring_right $top_edge
rect via1 0.7 [expr {$top_tie + 0.2}] [expr {$ring_right - 0.2}] [expr {$top_edge - 0.2}]
rect m3 0 [expr {$vss_mid - 0.6}] $cell_width [expr {$vss_mid + 0.6}]
rect via2 0.7 [expr {$top_tie + 0.2}] [expr {$ring_right - 0.2}] [expr {$top_edge - 0.2}]
set crossings [list $clk_x $en_x $m9_x $mirror_x]
foreach y [list [expr {$tie_bottom + 0.5}] [expr {$vss_tie + $tie_height / 2.0}] $vss_mid] {
    for {set x 5.0} {$x < $ring_right - 1.0} {set x [expr {$x + 3.0}]} {
        set clear 1
        foreach crossing $crossings {
            if {abs($x - $crossing) < 1.2} {
                set clear 0
            }
        }
        if {$clear} {
            stack_box [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}] 1 5
        }
    }
}

# ports, in the schematic's order
label_port vddd m3 0 [expr {$vddd_mid - 0.6}] 1.0 [expr {$vddd_mid + 0.6}]
label_port vss m3 0 [expr {$vss_mid - 0.6}] 1.0 [expr {$vss_mid + 0.6}]
label_port clk m2 [expr {$clk_x - 0.15}] 0 [expr {$clk_x + 0.15}] 0.3
label_port en m2 [expr {$en_x - 0.15}] 0 [expr {$en_x + 0.15}] 0.3
label_port ivlow m2 [expr {$m9_x - 0.15}] 0 [expr {$m9_x + 0.15}] 0.3
label_port clk_l m3 0 $track_low 0.3 $track_high
label_port vlow m3 0 [expr {$vlow_tie - 0.3}] 0.3 [expr {$vlow_tie + $tie_height + 0.3}]

write_layout $build clkbuf
quit -noprompt
