# ------------------------------------------------------------------------------
# level_shifter.tcl  Drawn 1.2 V to vdd level shifter
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# The PMOS row hangs from the vdd rail and the NMOS row stands on the vss rail,
# each ring touching its rail. Every drain leaves sideways into the gap on
# its left and rises on Metal2 to a Metal3 track of the channel between the
# rows, as does every gate from the bar on the channel side.
set gap      2.4
set y_vss   -15.6
set channel  {vss dig_off x y out outb inb in vdd_dig}

new_cell level_shifter
set risers {}
set k 0
foreach net $channel {
    set track_y($net) [expr {-3.5 - $k}]
    incr k
}

#        name   type          w    l     nf  drain    gate     source
set prow {
         mpi    sg13_lv_pmos  1.0  0.13  1   inb      in       vdd_dig
         mp1    sg13_hv_pmos  0.5  1.0   1   x        y        vdd
         mp2    sg13_hv_pmos  0.5  1.0   1   y        x        vdd
         mpo    sg13_hv_pmos  1.0  0.45  1   out      x        vdd
         mpob   sg13_hv_pmos  1.0  0.45  1   outb     y        vdd
         mpd    sg13_hv_pmos  0.3  20.0  1   dig_off  vss      vdd
}
set nrow {
         mni    sg13_lv_nmos  0.5  0.13  1   inb      in       vss
         mn1    sg13_hv_nmos  2.0  0.45  2   x        in       vss
         mn2    sg13_hv_nmos  2.0  0.45  2   y        inb      vss
         mnoff  sg13_hv_nmos  1.0  0.45  1   y        dig_off  vss
         mnd    sg13_hv_nmos  1.0  0.45  1   dig_off  vdd_dig  vss
         mno    sg13_hv_nmos  0.5  0.45  1   out      x        vss
         mnob   sg13_hv_nmos  0.5  0.45  1   outb     y        vss
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Each device with the space on its left and the risers that it will need
proc plan_row {row side x} {
    global gap y_vss
    set plan {}
    set previous ""
    foreach {name type w l nf drain gate source} $row {
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf*$pitch/2}]
        set edge [expr {[string match *hv_pmos $type] ? 1.28 : 0.97}]
        set space [expr {[string match *lv* $previous] ? $gap + 1.0 : $gap}]
        set previous $type
        set xc [expr {$x + $space + $half + $edge}]
        set yc [expr {$side < 0 ? -($w/2 + 0.59) : $y_vss + $w/2 + 0.59}]
        set left [expr {$xc - $half - $edge}]
        set x [expr {$xc + $half + $edge}]
        set dy [expr {$nf > 1 ? 0.5*$side : 0}]
        set needs [list $drain [expr {$left - $space/2}] [expr {$yc + $dy}] \
            $gate [expr {$xc - $half + $pitch/2}] [expr {$yc + $side*($w/2 + 0.22)}]]
        if {$source eq "vdd_dig"} {
            lappend needs vdd_dig [expr {$x + 0.5}] $yc
        }
        lappend plan [list $name $type $xc $yc $w $l $nf $source $needs]
    }
    return $plan
}

proc row_free {plan} {
    foreach device $plan {
        foreach {net x y} [lindex $device end] {
            if {![riser_free $net $x $y]} {
                return 0
            }
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Devices and their connections
# ------------------------------------------------------------------------------
# The NMOS row moves right until none of its risers meets one of the PMOS row.
foreach {row side} [list $prow -1 $nrow 1] {
    set offset 0.0
    while {![row_free [set plan [plan_row $row $side $offset]]]} {
        set offset [expr {$offset + 0.05}]
        if {$offset > 5.0} {
            error "level_shifter: no offset clears the risers of the row"
        }
    }
    foreach device $plan {
        lassign $device name type xc yc w l nf source needs
        if {$w < 0.5} {
            fet $name $type $xc $yc $w $l $nf viasrc 100 viadrn 100
            foreach f {0 1} inward {1 -1} {
                set xs [fet_x $name $f]
                rect metal1 [expr {$xs - 0.15*$inward}] [expr {$yc - 0.105}] \
                    [expr {$xs + 0.35*$inward}] [expr {$yc + 0.105}]
            }
        } else {
            fet $name $type $xc $yc $w $l $nf
        }
        bar_pad $name [expr {-$side}]
        set dy [expr {$nf > 1 ? 0.5*$side : 0}]
        set x_ring [expr {$xc + $::fet($name,ring_x)}]
        lassign $needs drain x_drain y_drain gate x_gate

        # drain into the gap on the left
        riser $drain $x_drain [stub $name [expr {$nf > 1}] $dy $x_drain]

        # sources to the ring, and through it to the rail
        if {$source eq "vdd_dig"} {
            set x_out [lindex $needs 7]
            riser vdd_dig $x_out [stub $name 1 0 $x_out]
        } elseif {$nf > 1} {
            stub $name 0 [expr {-$dy}] [expr {$x_ring + 0.15}]
            cut1 [fet_x $name 2] [expr {$yc - $dy}]
        } else {
            stub $name 1 0 [expr {$x_ring + 0.15}]
        }
        ring_cut $name 1 [expr {-$dy}]

        # gate from the bar on the channel side
        lassign [gate_cut $name $side] x_gate y_gate
        riser $gate $x_gate $y_gate 0.2
    }
    set right($side) $::fet($name,right)
}

# ------------------------------------------------------------------------------
# Rails and ports
# ------------------------------------------------------------------------------
# Each ring joins its rail by a short Metal1 strap at both sides, because a
# wide rail along a ring would crowd the gate bar inside (M1.e). The vdd rail
# starts after MPI, whose ring is on vdd_dig.
foreach {row rail} [list [lrange $prow 8 end] 0.3 $nrow [expr {$y_vss - 0.3}]] {
    foreach {name type w l nf drain gate source} $row {
        set y_ring [expr {$::fet($name,y) + ($rail > $y_vss ? 1 : -1)*$::fet($name,ring)}]
        foreach side {-1 1} {
            set x [expr {$::fet($name,x) + $side*$::fet($name,ring_x)}]
            rect metal1 [expr {$x - 0.15}] $y_ring [expr {$x + 0.15}] $rail
        }
    }
}
rect metal1 $::fet(mp1,left) 0.3 $right(-1) 1.3
rect metal1 0 [expr {$y_vss - 1.3}] [expr {$right(1) + 1.0}] [expr {$y_vss - 0.3}]

# channel vss down to the rail, right of the NMOS row
set x_vss [expr {$right(1) + 0.5}]
lappend track_x(vss) $x_vss
vwire metal2 $x_vss $track_y(vss) [expr {$y_vss - 0.8}] 0.3
via 2 3 $x_vss $track_y(vss)
via 1 2 $x_vss [expr {$y_vss - 0.8}]

foreach net {in out outb vdd_dig} {
    lappend track_x($net) 0
}
draw_tracks
foreach net {in out outb vdd_dig} {
    pin $net metal3 0 $track_y($net)
}
pin vdd metal1 [expr {$::fet(mp1,left) + 0.5}] 0.8
pin vss metal1 0.5 [expr {$y_vss - 0.8}]

write_cell level_shifter
