drc off
set build [file normalize build/layout/core]
file mkdir $build
source layout/paint.tcl

# array pitch (um)
set pitch_x 9.16
set pitch_y 4.235
set channel 4.0
set track_first 0.35
set track_pitch 0.42
set stub_y 1.75

# com buses and switch rows
set bus_top -1.75
set bus_pitch 0.55
set switch_width 2.0
set switch_y [expr {-12.95 - $switch_width}]
set switch_start 0.85
set switch_gap 1.325
set finger 0.51

set unit_right 5.16
set array_right [expr {17 * $pitch_x + $unit_right}]
set top_edge [expr {18 * $pitch_y + 1.1}]
set bottom_edge [expr {$switch_y - 3.5 - $switch_width}]
set left_edge -1.5
set right_edge [expr {$array_right + 1.5}]

set unit_device {nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100}
set switch_device [list w $switch_width l 0.13 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]

# unit cells
# Origin on the tie row centre, gate channel centre at pitch_y above. The cascode sits left
# of the source, its drain stripe on the com channel side.
proc draw_unit {name dummy} {
    load $name -silent
    device sg13_lv_nmos cas 0.59 2.1 0 w 3 l 0.5 {*}$::unit_device
    device sg13_lv_nmos src 2.995 2.1 0 w 3 l 2.35 {*}$::unit_device

    # inner node, source to the tie row
    rect m1 0.90 0.575 1.76 3.435
    rect m1 4.23 0 4.49 0.6

    # the kit's gate pad on the cascode is under the metal2 minimum area
    rect m2 0.44 3.48 0.74 3.975

    if {$dummy} {
        # drain and both gates on vss
        rect m1 0.02 0 0.28 0.6
        rect m1 0.02 3.3 0.45 3.83
        rect m1 3.95 3.3 4.49 3.83
    } else {
        # cascode gate to the vcn line below the channel centre, source gate to vbn on it
        square via2 0.59 3.725 0.1
        rect m2 2.845 3.58 3.145 4.385
        square via2 2.995 4.235 0.1
    }
}

draw_unit core_unit 0
draw_unit core_dummy 1
load core -silent

# placement
# One quadrant of the unary cells 0 to 14, rows from the array edge in to the centre and
# columns from the centre out. Mirrored into the other three quadrants, it puts each cell's
# centroid on the array centre, which cancels linear gradients and the xy term. Each cell's
# sums of x^2 and of y^2 over a quadrant are 89 or 91 square pitches. Their mean of 90.3 is
# out of reach of any four positions, so quadratic gradients match to within 1.5 %.
set quadrant {
    { 3  9  6 14  4  0  2 10}
    { 5  8 12 13  7 13  1  8}
    { 2 11  6 11  5 12  7 11}
    { 1  9 14  3 10  0  1  4}
    { 4 10  7  5  3 14 12  9}
    { 0  8  1 12  7  0 13  5}
    { .  .  2  4  6  9  2  6}
    { .  . 13 10 11  8 14  3}
}

# binary cells 15 to 18 (1, 2, 4 and 8 units) at the centre, rows from the top, and the
# spare dummy (.) facing cell 15's single unit across the centre
set centre {
    {17 18 18 17}
    {18 15 16 18}
    {18 16  . 18}
    {17 18 18 17}
}

# cell of the unit at an inner row and column (0 to 15 from the bottom left), -1 for the spare
proc cell_at {row column} {
    set x [expr {$column - 7.5}]
    set y [expr {$row - 7.5}]
    if {abs($x) < 2 && abs($y) < 2} {
        set entry [lindex $::centre [expr {9 - $row}] [expr {$column - 6}]]
    } else {
        set entry [lindex $::quadrant [expr {7 - int(abs($y))}] [expr {int(abs($x))}]]
    }
    if {$entry eq "."} {
        return -1
    }
    return $entry
}

# one com track a cell in each column's channel, in cell order from the left
for {set column 0} {$column < 16} {incr column} {
    set cells {}
    for {set row 0} {$row < 16} {incr row} {
        set cell [cell_at $row $column]
        if {$cell >= 0 && [lsearch $cells $cell] < 0} {
            lappend cells $cell
        }
    }
    set index 0
    foreach cell [lsort -integer $cells] {
        set track([expr {$column + 1}],$cell) $index
        incr index
    }
}

proc unit_x {column} {
    expr {$column * $::pitch_x}
}

proc tie_y {pair} {
    expr {(2 * $pair + 1) * $::pitch_y}
}

proc track_x {column cell} {
    expr {[unit_x $column] - $::channel + $::track_first + $::track($column,$cell) * $::track_pitch}
}

proc bus_y {cell} {
    expr {$::bus_top - $cell * $::bus_pitch}
}

# even rows are flipped, so a pair of rows shares a tie row and neighbouring pairs a gate channel
proc place_unit {row column cell} {
    set name [expr {$cell < 0 ? "core_dummy" : "core_unit"}]
    set orient [expr {$row % 2 ? "0" : "v"}]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [um [unit_x $column]]um [um [tie_y [expr {$row / 2}]]]um
    identify unit_${row}_$column
}

# cascode drain to its cell's track in the channel on the left
proc route_unit {row column cell} {
    set x [track_x $column $cell]
    set y [expr {[tie_y [expr {$row / 2}]] + ($row % 2 ? 1 : -1) * $::stub_y}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {[unit_x $column] + 0.28}] [expr {$y + 0.15}]
    square via1 $x $y 0.1
    if {![info exists ::track_top($column,$cell)] || $y > $::track_top($column,$cell)} {
        set ::track_top($column,$cell) $y
    }
}

# unit array
for {set row 0} {$row < 18} {incr row} {
    for {set column 0} {$column < 18} {incr column} {
        set cell -1
        if {$row > 0 && $row < 17 && $column > 0 && $column < 17} {
            set cell [cell_at [expr {$row - 1}] [expr {$column - 1}]]
        }
        place_unit $row $column $cell
        if {$cell >= 0} {
            route_unit $row $column $cell
        }
    }
}

# tie rows, vss on metal3 over them
for {set pair 0} {$pair < 9} {incr pair} {
    set y [tie_y $pair]
    tie_strip psd psc $left_edge [expr {$y - 0.175}] $right_edge [expr {$y + 0.175}]
    rect m3 0 [expr {$y - 0.5}] $array_right [expr {$y + 0.5}]
    for {set column 0} {$column < 18} {incr column} {
        set x [expr {[unit_x $column] + 4.6}]
        square via1 $x $y 0.1
        square m2 $x $y 0.2
        square via2 $x $y 0.1
        square via3 $x $y 0.1
    }
}

# gate channels: vbn on the centre line, a vcn line each side
set lines_left [expr {$pitch_x - $channel}]
set lines_right [expr {16 * $pitch_x + $unit_right}]
for {set pair 1} {$pair < 9} {incr pair} {
    set y [expr {2 * $pair * $pitch_y}]
    rect m3 $lines_left [expr {$y - 0.15}] $lines_right [expr {$y + 0.15}]
    rect m3 $lines_left [expr {$y - 0.66}] $lines_right [expr {$y - 0.36}]
    rect m3 $lines_left [expr {$y + 0.36}] $lines_right [expr {$y + 0.66}]
}

# metal4 straps: vcn, vbn and vss over every column, vss alone over the dummy columns
set strap_bottom [expr {2 * $pitch_y - 0.66}]
for {set column 0} {$column < 18} {incr column} {
    set x [unit_x $column]
    rect m4 [expr {$x + 4.3}] [expr {[tie_y 0] - 0.5}] [expr {$x + 4.9}] $top_edge
    if {$column == 0 || $column == 17} {
        continue
    }
    rect m4 [expr {$x + 0.19}] $strap_bottom [expr {$x + 0.99}] $top_edge
    rect m4 [expr {$x + 2.92}] $strap_bottom [expr {$x + 3.72}] $top_edge
    for {set pair 1} {$pair < 9} {incr pair} {
        set y [expr {2 * $pair * $pitch_y}]
        square via3 [expr {$x + 0.59}] [expr {$y - 0.51}] 0.1
        square via3 [expr {$x + 0.59}] [expr {$y + 0.51}] 0.1
        square via3 [expr {$x + 3.32}] $y 0.1
    }
}

# switch rows
# xsp above the axis and xsn mirrored below it: outp and outn straps on the outer bands,
# com on the inner bands, gates on the outer edges
set weights {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 1 2 4 8}
set switch_order {0 1 2 3 4 5 6 15 16 17 18 7 8 9 10 11 12 13 14}
set axis_y [expr {$switch_y - 1.0}]
set switch_n [expr {$switch_y - 2.0}]

proc draw_switch {cell left} {
    set units [lindex $::weights $cell]
    set half [expr {$units * $::finger / 2.0}]
    set x [expr {$left + 0.15 + $half}]
    set yp $::switch_y
    set yn $::switch_n
    # finger tips, away from the com block between the rows, which stays put
    # as the fingers grow
    set tip [expr {$::switch_width - 0.625}]
    set centre [expr {$tip - $::switch_width / 2.0}]
    device sg13_lv_nmos xsp$cell $x [expr {$yp + $centre}] 0 nf $units {*}$::switch_device
    device sg13_lv_nmos xsn$cell $x [expr {$yn - $centre}] v nf $units {*}$::switch_device

    # drain stripes to the output straps on the outer bands, sources to the com block
    for {set k 0} {$k <= $units} {incr k} {
        set stripe [expr {$x - $half + $k * $::finger}]
        if {$k % 2 == 0} {
            square via1 $stripe [expr {$yp + 0.255}] 0.1
            square via2 $stripe [expr {$yp + 0.255}] 0.1
            square via1 $stripe [expr {$yn - 0.255}] 0.1
            square via2 $stripe [expr {$yn - 0.255}] 0.1
        } else {
            square via1 $stripe [expr {$yp - 0.45}] 0.1
            square via1 $stripe [expr {$yn + 0.45}] 0.1
        }
    }
    set first [expr {$x - $half + $::finger}]
    set last [expr {$x - $half + ($units % 2 ? $units : $units - 1) * $::finger}]
    rect m2 [expr {$first - 0.15}] [expr {$yn + 0.3}] [expr {$last + 0.15}] [expr {$yp - 0.3}]

    # com from its bus down to the axis
    set drop [expr {($first + $last) / 2.0}]
    square via2 $drop $::axis_y 0.1
    square m3 $drop $::axis_y 0.2
    square via3 $drop $::axis_y 0.1
    rect m4 [expr {$drop - 0.15}] [expr {$::axis_y - 0.15}] [expr {$drop + 0.15}] [expr {[bus_y $cell] + 0.15}]
    square via3 $drop [bus_y $cell] 0.1
    set ::bus_left($cell) $drop
    set ::bus_right($cell) $drop

    # gates out to metal5 lines beside the pair, down to the pins
    set gate_p [expr {$left - 0.35}]
    rect m1 [expr {$gate_p - 0.15}] [expr {$yp + $tip + 0.045}] [expr {$x - $half}] [expr {$yp + $tip + 0.205}]
    rect m1 [expr {$gate_p - 0.15}] [expr {$yp + $tip + 0.085}] [expr {$gate_p + 0.15}] [expr {$yp + $tip + 0.385}]
    stack $gate_p [expr {$yp + $tip + 0.235}] 1 5
    rect m5 [expr {$gate_p - 0.15}] $::bottom_edge [expr {$gate_p + 0.15}] [expr {$yp + $tip + 0.235}]

    set gate_n [expr {$x + $half + 0.5}]
    rect m1 [expr {$x + $half}] [expr {$yn - $tip - 0.205}] [expr {$gate_n + 0.15}] [expr {$yn - $tip - 0.045}]
    rect m1 [expr {$gate_n - 0.15}] [expr {$yn - $tip - 0.385}] [expr {$gate_n + 0.15}] [expr {$yn - $tip - 0.085}]
    stack $gate_n [expr {$yn - $tip - 0.235}] 1 5
    rect m5 [expr {$gate_n - 0.15}] $::bottom_edge [expr {$gate_n + 0.15}] [expr {$yn - $tip - 0.235}]

    set ::gate_x(gp$cell) $gate_p
    set ::gate_x(gn$cell) $gate_n
    return [expr {$left + 2 * $half + 0.3}]
}

set left $switch_start
foreach cell $switch_order {
    set right [draw_switch $cell $left]
    set left [expr {$right + $switch_gap}]
}

# output straps (metal2 on the drains, metal3 over them) out to the left edge
rect m2 $left_edge [expr {$switch_y + 0.105}] $right [expr {$switch_y + 0.405}]
rect m3 $left_edge [expr {$switch_y + 0.105}] $right [expr {$switch_y + 0.405}]
rect m2 $left_edge [expr {$switch_n - 0.405}] $right [expr {$switch_n - 0.105}]
rect m3 $left_edge [expr {$switch_n - 0.405}] $right [expr {$switch_n - 0.105}]

# com tracks down to their buses
foreach key [array names track_top] {
    lassign [split $key ,] column cell
    set x [track_x $column $cell]
    rect m2 [expr {$x - 0.1}] [expr {[bus_y $cell] - 0.15}] [expr {$x + 0.1}] [expr {$track_top($key) + 0.15}]
    square via2 $x [bus_y $cell] 0.1
    set bus_left($cell) [expr {min($bus_left($cell), $x)}]
    set bus_right($cell) [expr {max($bus_right($cell), $x)}]
}
foreach cell [array names bus_left] {
    set y [bus_y $cell]
    rect m3 [expr {$bus_left($cell) - 0.2}] [expr {$y - 0.15}] [expr {$bus_right($cell) + 0.2}] [expr {$y + 0.15}]
}

# tie ring, and a tie strip between the buses and the switch rows as far from outp as
# the ring is from outn
tie_strip psd psc $left_edge [expr {$switch_y + $switch_width + 0.5}] $right_edge [expr {$switch_y + $switch_width + 0.85}]
tie_strip psd psc $left_edge $bottom_edge $right_edge [expr {$switch_n - $switch_width - 0.5}]
tie_strip psd psc $left_edge -1.1 $right_edge -0.1
tie_strip psd psc $left_edge [expr {$top_edge - 1.0}] $right_edge $top_edge
tie_strip psd psc $left_edge $bottom_edge -0.5 $top_edge
tie_strip psd psc [expr {$array_right + 0.5}] $bottom_edge $right_edge $top_edge

# ports, in the schematic's order
set strap [unit_x 8]
label_port outp m3 $left_edge [expr {$switch_y + 0.105}] [expr {$left_edge + 0.3}] [expr {$switch_y + 0.405}]
label_port outn m3 $left_edge [expr {$switch_n - 0.405}] [expr {$left_edge + 0.3}] [expr {$switch_n - 0.105}]
label_port vbn m4 [expr {$strap + 2.92}] [expr {$top_edge - 0.3}] [expr {$strap + 3.72}] $top_edge
label_port vcn m4 [expr {$strap + 0.19}] [expr {$top_edge - 0.3}] [expr {$strap + 0.99}] $top_edge
label_port vss m4 [expr {$strap + 4.3}] [expr {$top_edge - 0.3}] [expr {$strap + 4.9}] $top_edge
for {set cell 0} {$cell < 19} {incr cell} {
    foreach name [list gp$cell gn$cell] {
        set x $gate_x($name)
        label_port $name m5 [expr {$x - 0.15}] $bottom_edge [expr {$x + 0.15}] [expr {$bottom_edge + 0.3}]
    }
}

write_layout $build core
quit -noprompt
