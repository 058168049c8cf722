# ------------------------------------------------------------------------------
# bias.tcl  Drawn bias mirror and rail generators
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The PMOS mirror lies on top, the NMOS input pair below it on the left and
# the resistor bank on the right, hanging from the vss rail that the NMOS
# pair shares. The npn13G2 diodes stand above the rail channel at the bottom,
# and the decoupling capacitors lie over them and over the bank.
set gap          1.5
set y_pmos_b   -23.96
set y_nmos_a   -29.8
set y_nmos_b   -39.99
set y_npn      -88.0
set x_bank      63.0
set x_trunk    119.0

# mirror units in common centroid: row B is row A turned about the centre
set prow_a {mpr mpd mp0 mpr mpd mpi mp0 mpr mpp mp0 mpc mpd mpq mp0 mpr mpd mp0 mpr mpd}
set nrow_a {mn0 mn1 mn0 mn1 mn0 mn1 mn0 mn1 mn0 mn1}
array set drain {
    mp0 pd  mpd idac  mpi iif_i  mpq iif_q  mpr vb_rf  mpp vb_pair  mpc vcm_if
    mn0 ibias  mn1 pd
}
set mirror_nets {pd idac iif_i iif_q vb_rf vb_pair vcm_if}
set rail_nets   {vss vb_rf rf2 rf3 vb_lo lo2 lo3 vb_casc ca2 vb_pair pa2 vcm_if cm2}

new_cell bias
set risers {}

# track heights: each row of a mirror has its own tracks, joined at the end
set k 0
foreach net $mirror_nets {
    set track_y($net.a) [expr {-6.8 - $k}]
    set track_y($net.b) [expr {-19.8 + $k}]
    incr k
}
foreach net {ibias pd} k {0 1} {
    set track_y($net.na) [expr {-34.2 - $k}]
    set track_y($net.nb) [expr {-37.2 + $k}]
}
set k 0
foreach net $rail_nets {
    set track_y($net) [expr {-92.3 - $k}]
    incr k
}

# ------------------------------------------------------------------------------
# Track joints
# ------------------------------------------------------------------------------
# Metal2 from one track to another at x
proc link {x net_a net_b} {
    set y_a $::track_y($net_a)
    set y_b $::track_y($net_b)
    vwire metal2 $x $y_a $y_b 0.3
    via 2 3 $x $y_a
    via 2 3 $x $y_b
    lappend ::track_x($net_a) $x
    lappend ::track_x($net_b) $x
    lappend ::risers [list $x [expr {min($y_a, $y_b)}] [expr {max($y_a, $y_b)}] $net_a]
}

# Metal4 from a point (Metal1 to Metal3 below it, from layer) to a track
proc trunk {x y net {from 3}} {
    set y_track $::track_y($net)
    if {$from < 4} {
        via $from 4 $x $y
    }
    vwire metal4 $x $y $y_track
    via 3 4 $x $y_track
    lappend ::track_x($net) $x
}

# ------------------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------------------
# Every unit is one finger with its own guard ring. Its drain leaves into the
# gap on its left and its gate from the bar facing the channel, each rising
# to its row's track. Its source joins the ring, and the ring its rail.
proc mirror_row {units type w l pitch x0 y side row rail} {
    set k 0
    foreach unit $units {
        set name ${unit}_$row$k
        set x [expr {$x0 + $k*$pitch}]
        fet $name $type $x $y $w $l 1
        set x_drain [expr {$::fet($name,left) - $::gap/2}]
        riser $::drain($unit).$row $x_drain [stub $name 0 0 $x_drain]
        stub $name 1 0 [expr {$x + $::fet($name,ring_x) + 0.15}]
        ring_cut $name 1 0
        lassign [gate_cut $name $side] x_gate y_gate
        set gate [expr {[string match mp* $unit] ? "pd" : "ibias"}]
        riser $gate.$row $x_gate $y_gate 0.2
        set y_ring [expr {$y - $side*$::fet($name,ring)}]
        foreach edge {-1 1} {
            set x_edge [expr {$x + $edge*$::fet($name,ring_x)}]
            rect metal1 [expr {$x_edge - 0.15}] $y_ring [expr {$x_edge + 0.15}] $rail
        }
        incr k
    }
    return $::fet($name,right)
}

# PMOS mirror, rails at 0.3 um beyond the rings
set px [expr {3.94 + $gap}]
set x_p [mirror_row $prow_a sg13_hv_pmos 4 1 $px 4.0 -2.59 -1 a 0.3]
set y_vdd_b [expr {$y_pmos_b - 2.59 - 0.3}]
mirror_row [lreverse $prow_a] sg13_hv_pmos 4 1 $px 4.0 $y_pmos_b 1 b $y_vdd_b
rect metal1 2.0 0.3 [expr {$x_p + 7.0}] 1.3
rect metal1 2.0 [expr {$y_vdd_b - 1.0}] [expr {$x_p + 7.0}] $y_vdd_b
set k 0
foreach net $mirror_nets {
    link [expr {$x_p + 0.8 + 0.8*$k}] $net.a $net.b
    incr k
}
set x_vdd [expr {$x_p + 6.4}]
vwire metal2 $x_vdd 0.8 [expr {$y_vdd_b - 0.5}] 0.3
via 1 2 $x_vdd 0.8
via 1 2 $x_vdd [expr {$y_vdd_b - 0.5}]

# NMOS input pair, the top rail running on over the resistor bank
set nx [expr {4.32 + $gap}]
set y_vss_a [expr {$y_nmos_a + 0.3}]
set x_n [mirror_row $nrow_a sg13_hv_nmos 2 2 $nx 4.0 [expr {$y_nmos_a - 1.59}] -1 na $y_vss_a]
set y_vss_b [expr {$y_nmos_b - 1.59 - 0.3}]
mirror_row [lreverse $nrow_a] sg13_hv_nmos 2 2 $nx 4.0 $y_nmos_b 1 nb $y_vss_b
rect metal1 2.0 $y_vss_a [expr {$x_trunk - 2.0}] [expr {$y_vss_a + 1.0}]
rect metal1 2.0 [expr {$y_vss_b - 1.0}] [expr {$x_n + 2.5}] $y_vss_b
link [expr {$x_n + 0.8}] ibias.na ibias.nb
link [expr {$x_n + 1.6}] pd.na pd.nb
set x_vss [expr {$x_n + 2.4}]
vwire metal2 $x_vss [expr {$y_vss_a + 0.5}] [expr {$y_vss_b - 0.5}] 0.3
via 1 2 $x_vss [expr {$y_vss_a + 0.5}]
via 1 2 $x_vss [expr {$y_vss_b - 0.5}]

# mirror gate from the PMOS channel down to the NMOS pair
foreach net {pd.b pd.na} {
    lappend track_x($net) 1.0
}
vwire metal4 1.0 $track_y(pd.b) $track_y(pd.na)
via 3 4 1.0 $track_y(pd.b)
via 3 4 1.0 $track_y(pd.na)

# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------
# Every resistor hangs from the vss rail with its top heads in one line. The
# three 300 kohm holds are ten straight segments each in one ring, chained
# head to head so that both ends of each are at the top. The other resistors
# are single segments, with RBC in two.
set y_head [expr {$y_vss_a - 0.8}]

proc head_strap {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.185}] \
        [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.185}]
}

# Metal2 from a top head up to the vdd rail of the PMOS mirror
proc head_to_vdd {x} {
    vwire metal2 $x $::y_head [expr {$::y_vdd_b - 0.5}] 0.3
    via 1 2 $x [expr {$::y_vdd_b - 0.5}]
}

# Metal2 from a top head up into the vss rail
proc head_to_vss {x} {
    vwire metal2 $x $::y_head [expr {$::y_vss_a + 0.5}] 0.3
    via 1 2 $x [expr {$::y_vss_a + 0.5}]
}

set hold_l 57.66
set y_c [expr {$y_head - 0.24 - $hold_l/2}]
set x_c [expr {$x_bank + 15.2}]
device rhold rppd $x_c $y_c w 0.5 l $hold_l bar 0 nx 30
for {set i 0} {$i < 30} {incr i} {
    set xs($i) [expr {$x_c + ($i - 14.5)*0.98}]
}
set y_foot [expr {$y_c - $hold_l/2 - 0.24}]
for {set g 0} {$g < 3} {incr g} {
    for {set i 0} {$i < 9} {incr i} {
        set a [expr {10*$g + $i}]
        head_strap $xs($a) $xs([expr {$a + 1}]) [expr {$i % 2 ? $y_head : $y_foot}]
    }
}
head_strap $xs(9) $xs(10) $y_head
head_to_vdd $xs(9)
head_to_vdd $xs(29)
foreach i {0 19 20} net {vb_rf.b vb_pair.b vcm_if.b} {
    trunk $xs($i) $y_head $net 2
}

# singles: name, length, top head, foot
set singles {
    rtl  36.85  vdd  vb_lo
    rbl  59.35  vss  lo3
    rtc  18.96  vdd  vb_casc
    rap  29.02  vdd  pa2
    rbp   8.96  vss  pa2
    rbv  44.92  vss  cm2
    rrf   0.69  vss  rf3
}
set x [expr {$x_bank + 30.4 + 1.0 + 0.99}]
foreach {name l top foot} $singles {
    device $name rppd $x [expr {$y_head - 0.24 - $l/2}] w 0.5 l $l bar 0
    head_to_$top $x
    riser $foot $x [expr {$y_head - $l - 0.48}]
    set x [expr {$x + 2.8}]
}

# RBC, two segments joined at the top, vss foot to its ring
set l 59.48
set x [expr {$x + 0.5}]
set y_c [expr {$y_head - 0.24 - $l/2}]
device rbc rppd $x $y_c w 0.5 l $l bar 0 nx 2
head_strap [expr {$x - 0.49}] [expr {$x + 0.49}] $y_head
set y_foot [expr {$y_c - $l/2 - 0.24}]
riser ca2 [expr {$x - 0.49}] $y_foot
set y_ring [expr {$y_c - $l/2 - 0.99}]
vwire metal2 [expr {$x + 0.49}] $y_foot $y_ring 0.3
rect metal1 [expr {$x + 0.34}] [expr {$y_ring - 0.15}] [expr {$x + 0.64}] [expr {$y_ring + 0.15}]
cut1 [expr {$x + 0.49}] $y_ring

# bank rings to the rail channel
riser vss [expr {$x_bank - 0.8}] [expr {$y_vss_a + 0.5}]
via 1 2 [expr {$x_bank - 0.8}] [expr {$y_vss_a + 0.5}]

# ------------------------------------------------------------------------------
# Rail diodes
# ------------------------------------------------------------------------------
# Collector and base of each npn13G2 are joined by a Metal1 loop on its
# right, which rises from a cut at the loop; the emitter rises from its pad.
set diodes {
    qr1 vb_rf   rf2
    qr2 rf2     rf3
    ql1 vb_lo   lo2
    ql2 lo2     lo3
    qc1 vb_casc ca2
    qp1 vb_pair pa2
    qv1 vcm_if  cm2
}
set x 5.0
foreach {name anode emitter} $diodes {
    place $name npn13G2 $x $y_npn
    rect metal1 [expr {$x + 0.9}] [expr {$y_npn + 1.01}] [expr {$x + 1.5}] [expr {$y_npn + 1.25}]
    rect metal1 [expr {$x + 0.9}] [expr {$y_npn - 1.26}] [expr {$x + 1.5}] [expr {$y_npn - 1.02}]
    rect metal1 [expr {$x + 1.2}] [expr {$y_npn - 1.26}] [expr {$x + 1.5}] [expr {$y_npn + 1.25}]
    cut1 [expr {$x + 1.35}] $y_npn
    riser $anode [expr {$x + 1.35}] $y_npn
    riser $emitter $x [expr {$y_npn - 0.5}]
    set x [expr {$x + 8.0}]
}

# ------------------------------------------------------------------------------
# Mirror outputs to the rail channel
# ------------------------------------------------------------------------------
foreach net {vb_rf vb_pair vcm_if} {
    lappend track_x($net.b) $x_trunk
    vwire metal4 $x_trunk $track_y($net.b) $track_y($net)
    via 3 4 $x_trunk $track_y($net.b)
    via 3 4 $x_trunk $track_y($net)
    lappend track_x($net) $x_trunk
    set x_trunk [expr {$x_trunk + 1.0}]
}

# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------
# Each top plate drops on TopMetal1 to a stack on its rail's track, and each
# bottom plate reaches vss by Metal4 from its lower edge.
set caps {
    cdr 20 vb_rf
    cdl 30 vb_lo
    cdc 20 vb_casc
    cdp 20 vb_pair
    cdv 20 vcm_if
}
set x 2.0
set y_bottom -90.8
foreach {name size net} $caps {
    set half [expr {$size/2 + 0.6}]
    set xc [expr {$x + $half}]
    set yc [expr {$y_bottom + $half}]
    device $name cap_cmim $xc $yc w $size l $size
    vwire metal6 $xc $yc $track_y($net) 2.0
    via5 $xc $track_y($net)
    via 3 5 $xc $track_y($net)
    lappend track_x($net) $xc
    set x_plate [expr {$xc - 6.0}]
    set y_plate [expr {$yc - $size/2 - 0.3}]
    via 4 5 $x_plate $y_plate
    vwire metal4 $x_plate $y_plate $track_y(vss)
    via 3 4 $x_plate $track_y(vss)
    lappend track_x(vss) $x_plate
    set x [expr {$x + 2*$half + 2.0}]
}

# CDG over the mirror: bottom plate on the pd track, top plate to the vdd rail
set xc 12.0
set yc [expr {$track_y(pd.b) + 5.3}]
device cdg cap_cmim $xc $yc w 10 l 10
via 3 5 $xc $track_y(pd.b)
vwire metal6 $xc $yc 0.8 2.0
via5 $xc 0.8
via 1 5 $xc 0.8

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------
foreach net [concat $rail_nets idac.b iif_i.b iif_q.b ibias.na] {
    lappend track_x($net) 0.5
}
draw_tracks

foreach net {vb_rf vb_lo vb_casc vb_pair vcm_if vss} {
    pin $net metal3 0.5 $track_y($net)
}
foreach net {idac iif_i iif_q} {
    pin $net metal3 0.5 $track_y($net.b)
}
pin ibias metal3 0.5 $track_y(ibias.na)
pin vdd metal1 3.0 0.8
pin pd metal3 4.0 $track_y(pd.a)
foreach net {rf2 rf3 lo2 lo3 ca2 pa2 cm2} {
    pin $net metal3 0.5 $track_y($net)
}

write_cell bias
