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

# ------------------------------------------------------------------------------
# Small MOS with Metal2 stubs
# ------------------------------------------------------------------------------
# Each device keeps its own guard ring. Gate bars carry no Via1, so Metal2
# crosses them freely, and strips and bars are reached through minimum cuts.
# A device too narrow for a cut on its strips is given the generator's vias
# (viasrc 100 viadrn 100 in args).
proc fet {name type x y w l nf args} {
    device $name $type $x $y w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 {*}$args
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf*$pitch/2}]
    set edge [expr {$type eq "sg13_hv_pmos" ? 1.28 : 0.97}]
    set ::fet($name,x)      $x
    set ::fet($name,y)      $y
    set ::fet($name,x0)     [expr {$x - $half}]
    set ::fet($name,pitch)  $pitch
    set ::fet($name,nf)     $nf
    set ::fet($name,cut)    [expr {[dict exists $args viasrc] ? 0 : 1}]
    set ::fet($name,gate)   [expr {$w/2 + 0.22}]
    set ::fet($name,ring)   [expr {$w/2 + 0.59}]
    set ::fet($name,ring_x) [expr {$half + 0.51}]
    set ::fet($name,left)   [expr {$x - $half - $edge}]
    set ::fet($name,right)  [expr {$x + $half + $edge}]
}

proc fet_x {name f} {
    expr {$::fet($name,x0) + $f*$::fet($name,pitch)}
}

# Minimum Via1, 0.19 um cut in a 0.2 um box
proc cut1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 wire from strip f at height dy to x
proc stub {name f dy x} {
    set xs [fet_x $name $f]
    set y [expr {$::fet($name,y) + $dy}]
    if {$::fet($name,cut)} {
        cut1 $xs $y
    }
    set back [expr {$x < $xs ? 0.15 : -0.15}]
    rect metal2 [expr {$xs + $back}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    return $y
}

# Cut on the ring's left (-1) or right (+1) side at height dy
proc ring_cut {name side dy} {
    set x [expr {$::fet($name,x) + $side*$::fet($name,ring_x)}]
    set y [expr {$::fet($name,y) + $dy}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut1 $x $y
    return $x
}

# Metal1 over the gate bar below (-1) or above (+1), so that a short bar
# meets the Metal1 area rule
proc bar_pad {name side} {
    set x [expr {$::fet($name,x0) + $::fet($name,pitch)/2}]
    set y [expr {$::fet($name,y) + $side*$::fet($name,gate)}]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    return [list $x $y]
}

# Cut on the gate bar below (-1) or above (+1), at the first gate
proc gate_cut {name side} {
    lassign [bar_pad $name $side] x y
    cut1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    return [list $x $y]
}

# ------------------------------------------------------------------------------
# Metal3 tracks and Metal2 risers
# ------------------------------------------------------------------------------
# A riser runs on Metal2 from (x, y) to the track of its net. Risers closer
# than 0.8 um whose spans overlap are refused, so a crossing is found when
# the script runs and not by DRC.
proc riser_free {net x y} {
    set low [expr {min($y, $::track_y($net))}]
    set high [expr {max($y, $::track_y($net))}]
    foreach other $::risers {
        lassign $other x_other low_other high_other net_other
        if {$net ne $net_other && abs($x - $x_other) < 0.8 &&
                $low < $high_other + 0.5 && $low_other < $high + 0.5} {
            return 0
        }
    }
    return 1
}

proc riser {net x y {w 0.3}} {
    if {![riser_free $net $x $y]} {
        error "the riser of $net at x $x meets another net's riser"
    }
    set y_track $::track_y($net)
    lappend ::risers [list $x [expr {min($y, $y_track)}] [expr {max($y, $y_track)}] $net]
    vwire metal2 $x $y $y_track $w
    via 2 3 $x $y_track
    lappend ::track_x($net) $x
}

proc draw_tracks {} {
    foreach net [array names ::track_x] {
        set xs [lsort -real $::track_x($net)]
        hwire metal3 $::track_y($net) [lindex $xs 0] [lindex $xs end]
    }
}
