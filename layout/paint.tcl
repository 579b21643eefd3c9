proc um {value} {
    format %.3f $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal 'from' up to metal 'to', with landing pads
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        square m$level $x $y [expr {$level == 1 ? 0.16 : 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.1
    }
}

# tap diffusion, a contact strip and metal1 over the given box
proc tie_strip {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.095}] [expr {$y1 + 0.095}] [expr {$x2 - 0.095}] [expr {$y2 - 0.095}]
    rect m1 $x1 $y1 $x2 $y2
}

# a kit device with its origin at x y
proc device {type name x y orient args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x]um [um $y]um
    identify $name
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    port make
}

# writes the loaded top cell, its subcells as .mag files in folder and the
# GDS beside that folder; the empty cell that Magic starts with would be
# written too
proc write_layout {folder name} {
    select top cell
    cellname delete "(UNNAMED)"
    cd $folder
    writeall force
    gds write [file join .. $name.gds]
}

# the kit's transistor without guard ring, with contacts on its top only
set plain {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

proc pitch {l} {
    expr {$l + 0.38}
}

# a transistor by its first stripe and the diffusion edge on its gate contact side, the top
# edge as drawn or the bottom one when flipped
proc transistor {type name first edge flip w l nf args} {
    set x [expr {$first + $nf * [pitch $l] / 2.0}]
    if {$flip} {
        set y [expr {$edge + $w / 2.0 - 0.095}]
        set orient v
    } else {
        set y [expr {$edge - $w / 2.0 + 0.095}]
        set orient 0
    }
    device $type $name $x $y $orient w $w l $l nf $nf {*}$::plain {*}$args
}
