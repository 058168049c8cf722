# ------------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the cell scripts
# ------------------------------------------------------------------------------
# routing widths
set rail_um          1.0
set via_um           0.5

set npn_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# ------------------------------------------------------------------------------
# Drawing procedures
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.5}} {
    rect $layer [expr {min($x1, $x2) - $w/2}] [expr {$y - $w/2}] \
        [expr {max($x1, $x2) + $w/2}] [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1, $y2) - $w/2}] \
        [expr {$x + $w/2}] [expr {max($y1, $y2) + $w/2}]
}

# Via stack between two metal levels, centred on a point
proc via {from to x y} {
    set half [expr {$::via_um / 2}]
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# TopVia1 between Metal5 and TopMetal1, larger than the lower vias
proc via5 {x y} {
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Device from the kit's generator, origin placed at (x, y)
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    place $name $def $x $y
}

proc place {name def x y {orient ""}} {
    box values 0 0 0 0
    getcell $def {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Mirror (v, h) or turn (90) a placed device about its own origin
proc reorient {name x y orient} {
    set def [instance list celldef $name]
    select cell $name
    delete
    place $name $def $x $y $orient
}

proc new_cell {name} {
    load $name -silent
    box values 0 0 0 0
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
# The kit's npn13G2 is read as GDS because Magic's npn generator draws one that
# the KLayout deck refuses. Read-only keeps its layers exactly as drawn.
gds readonly true
gds read $npn_gds

# GDS of the top cell, with the kit cells' layers as read
proc write_cell {name} {
    gds readonly true
    gds write $name.raw.gds
    puts "$name.tcl done"
    quit -noprompt
}
