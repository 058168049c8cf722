# ------------------------------------------------------------------------------
# micromixer.tcl  Drawn micromixer RF stage for Iroise-Quad
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
set unit_pitch       7.1
set row_gap          7.4
set tap_near         4.2
set tap_far          5.7
set bus_um           0.8
set cross_um         1.2

set rs_w             8.0
set rs_l             0.53
set re_w             4.0
set re_l             0.7
set cdec_um          30.0

# Column patterns, left to right. The I half (a) and the Q half (b) of each
# common-base row are mirror images of each other and share their centroid,
# and every column of the diode array holds one Q1 and one Q2 unit.
set cb_pattern       {a b b a b a a b}
set array_top        {1 2 2 1 2 1 1 2}
set array_bottom     {2 1 1 2 1 2 2 1}

# ------------------------------------------------------------------------------
# Shared procedures and kit cells
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

proc column_x {k} {
    expr {($k - 3.5)*$::unit_pitch}
}

# Unit with its collector up (s = 1) or, flipped, down (s = -1)
proc unit {name x y s} {
    if {$s > 0} {
        place $name npn13G2 $x $y
    } else {
        place $name npn13G2 $x $y v
    }
}

# Collector strap to the near or the far bus of the row
proc collector {x y s bus} {
    set y_via [expr {$y + $s*$::tap_near}]
    rect metal1 [expr {$x - 0.25}] [expr {$y + $s*1.01}] [expr {$x + 0.25}] [expr {$y_via + $s*0.25}]
    if {$bus eq "near"} {
        via 1 3 $x $y_via
    } else {
        set y_bus [expr {$y + $s*$::tap_far}]
        via 1 2 $x $y_via
        vwire metal2 $x $y_via $y_bus
        via 2 3 $x $y_bus
    }
}

# Base strap to the row's base bus
proc base {x y s} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - $s*1.01}] [expr {$x + 0.25}] [expr {$y - $s*($::row_gap/2 + 0.25)}]
}

# Two output buses that swap tracks on the axis, so that each net has equal
# lengths on the near and the far track. One net jogs on Metal3 and the other
# bridges on Metal2; m = -1 mirrors the crossing, so that the two rows bridge
# opposite halves and the I and Q pairs carry equal loads.
proc crossed_buses {y s m x_edge x_tap} {
    set near [expr {$y + $s*$::tap_near}]
    set far  [expr {$y + $s*$::tap_far}]
    set e    [expr {$m*$::cross_um}]
    set w    $::bus_um
    hwire metal3 $near [expr {-$m*$x_edge}] 0 $w
    vwire metal3 0 $near $far $w
    hwire metal3 $far 0 [expr {$m*$x_tap}] $w
    hwire metal3 $far [expr {-$m*$x_tap}] [expr {-$e}] $w
    via 2 3 [expr {-$e}] $far
    hwire metal2 $far [expr {-$e}] $e
    vwire metal2 $e $far $near
    via 2 3 $e $near
    hwire metal3 $near $e [expr {$m*$x_edge}] $w
}

# ------------------------------------------------------------------------------
# Micromixer
# ------------------------------------------------------------------------------
new_cell micromixer
set p $unit_pitch
set x_end [expr {[column_x 7] + 0.5}]

# rows, top to bottom
set y_q4   0.0
set y_q3   [expr {$y_q4 - $row_gap}]
set y_a    [expr {$y_q3 - 2*$tap_far - 1.6}]
set y_b    [expr {$y_a - $row_gap}]
set y_cb   [expr {$y_q4 - $row_gap/2}]
set y_base [expr {$y_a - $row_gap/2}]
set y_res  [expr {$y_b - $tap_far - $bus_um/2 - 2.4}]
set y_cap  [expr {$y_q4 + $tap_far + $bus_um/2 + 1.0 + $cdec_um/2 + 0.6}]

# ring, clear of every device
set x_ring [expr {[column_x 7] + 3.35 + 1.65}]
set y_ring_top [expr {$y_cap + $cdec_um/2 + 0.6 + 1.2}]
set y_ring_bottom [expr {$y_res - $re_l/2 - 1.52 - 1.2}]

# ------------------------------------------------------------------------------
# Common-base rows
# ------------------------------------------------------------------------------
# Q4 (to oip) collector up, Q3 (to oin) flipped below it, so that both rows
# share one vb_rf base bus.
foreach k {0 1 2 3 4 5 6 7} half $cb_pattern {
    set x [column_x $k]
    set n [llength [lsearch -all [lrange $cb_pattern 0 $k] $half]]
    set bus [expr {($half eq "a") == ($x < 0) ? "near" : "far"}]
    foreach row {q4 q3} y [list $y_q4 $y_q3] s {1 -1} {
        unit ${row}[string toupper $half]$n $x $y $s
        collector $x $y $s $bus
        base $x $y $s
    }
}
hwire metal1 $y_cb [column_x 0] [column_x 7]

# emitter buses: c2 above, rf_int below
hwire metal2 $y_q4 [column_x 0] [column_x 7] 1.2
hwire metal2 $y_q3 [column_x 0] [column_x 7] 1.2

# outputs, I on the left and Q on the right
set x_tap [column_x [lindex [lsearch -all $cb_pattern a] end]]
crossed_buses $y_q4 1 1 $x_ring $x_tap
crossed_buses $y_q3 -1 -1 $x_ring $x_tap

# ------------------------------------------------------------------------------
# Diode and common-emitter array
# ------------------------------------------------------------------------------
# Row A collector up and row B flipped, both on one rf_int base bus. Q1
# collectors take the near bus (rf_int), Q2 collectors the far bus (c2), and
# both buses span the row, so that the output buses above see them alike.
# Each emitter reaches its e1 or e2 line on Metal3 across the row centre.
foreach row {a b} y [list $y_a $y_b] s {1 -1} pattern [list $array_top $array_bottom] {
    set xs(1) {}
    set xs(2) {}
    foreach k {0 1 2 3 4 5 6 7} device $pattern {
        set x [column_x $k]
        lappend xs($device) $x
        set n [expr {[llength $xs($device)] + ($row eq "b" ? 4 : 0)}]
        unit q${device}_$n $x $y $s
        collector $x $y $s [expr {$device == 1 ? "near" : "far"}]
        base $x $y $s
        set y_e [expr {$y + ($device == 1 ? 0.45 : -0.45)*$s}]
        via 2 3 $x $y_e
    }
    hwire metal3 [expr {$y + 0.45*$s}] -$x_end [lindex $xs(1) end] 0.5
    hwire metal3 [expr {$y - 0.45*$s}] [lindex $xs(2) 0] $x_end 0.5
    hwire metal3 [expr {$y + $s*$tap_near}] [column_x 0] [column_x 7] $bus_um
    hwire metal3 [expr {$y + $s*$tap_far}] [column_x 0] [column_x 7] $bus_um
    via 3 4 -$x_end [expr {$y + 0.45*$s}]
    via 3 4 $x_end [expr {$y - 0.45*$s}]
}
hwire metal1 $y_base [column_x 0] [column_x 7]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
device rs rppd 0 $y_res w $rs_w l $rs_l bar 0
device r1 rppd -$x_end $y_res w $re_w l $re_l bar 0
device r2 rppd $x_end $y_res w $re_w l $re_l bar 0
set rs_head [expr {$rs_l/2 + 0.24}]
set re_head [expr {$re_l/2 + 0.24}]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# rf_int from RS to the array on the axis, and on to the Q3 emitters two
# columns either side, so that it crosses the I and Q buses alike
set y_rs_top [expr {$y_res + $rs_head}]
vwire metal4 0 $y_rs_top [expr {$y_b - $tap_near}] $bus_um
via 2 4 0 $y_rs_top
via 3 4 0 [expr {$y_b - $tap_near}]
foreach x [list [expr {-2*$p}] [expr {2*$p}]] {
    vwire metal4 $x [expr {$y_b - $tap_near}] $y_q3 $bus_um
    via 3 4 $x [expr {$y_b - $tap_near}]
    via 1 4 $x $y_base
    via 3 4 $x [expr {$y_a + $tap_near}]
    via 2 4 $x $y_q3
}

# c2 on both sides of the axis: the array's far buses and the Q4 emitters
foreach x [list -$p $p] {
    vwire metal4 $x [expr {$y_b - $tap_far}] $y_q4 $bus_um
    via 3 4 $x [expr {$y_b - $tap_far}]
    via 3 4 $x [expr {$y_a + $tap_far}]
    via 2 4 $x $y_q4
}

# e1 and e2 down the array ends to R1 and R2
foreach x [list -$x_end $x_end] {
    set y_head [expr {$y_res + $re_head}]
    vwire metal4 $x [expr {$y_a + 0.45}] $y_head $bus_um
    via 2 4 $x $y_head
}

# ------------------------------------------------------------------------------
# Decoupling capacitor
# ------------------------------------------------------------------------------
# vb_rf from the top plate to the base bus either side of the axis
device cdec cap_cmim 0 $y_cap w $cdec_um l $cdec_um
foreach x [list [expr {-$p/2}] [expr {$p/2}]] {
    vwire metal6 $x $y_cap $y_cb 2.0
    via5 $x $y_cb
    via 1 5 $x $y_cb
}
set x_plate [expr {$cdec_um/2 + 0.1}]
foreach s {-1 1} {
    via 4 5 [expr {$s*$x_plate}] $y_cap
    hwire metal4 $y_cap [expr {$s*$x_plate}] [expr {$s*$x_ring}]
    via 1 4 [expr {$s*$x_ring}] $y_cap
}

# ------------------------------------------------------------------------------
# Substrate ring and ground
# ------------------------------------------------------------------------------
set ring_um 0.5
foreach {x1 y1 x2 y2} [list \
    -$x_ring $y_ring_bottom $x_ring $y_ring_bottom \
    -$x_ring $y_ring_top $x_ring $y_ring_top \
    -$x_ring $y_ring_bottom -$x_ring $y_ring_top \
    $x_ring $y_ring_bottom $x_ring $y_ring_top] {
    set h [expr {$ring_um/2}]
    box values [expr {min($x1, $x2) - $h}]um [expr {min($y1, $y2) - $h}]um \
        [expr {max($x1, $x2) + $h}]um [expr {max($y1, $y2) + $h}]um
    sg13g2::subconn_draw
}
hwire metal1 $y_ring_bottom -$x_ring $x_ring $rail_um
hwire metal1 $y_ring_top -$x_ring $x_ring $rail_um
vwire metal1 -$x_ring $y_ring_bottom $y_ring_top $rail_um
vwire metal1 $x_ring $y_ring_bottom $y_ring_top $rail_um

# R1 and R2 lower heads and every guard ring to the ring
foreach x [list -$x_end $x_end] {
    rect metal1 [expr {$x - 1.0}] $y_ring_bottom [expr {$x + 1.0}] [expr {$y_res - $re_head + 0.1}]
}
set x_guard [expr {$rs_w/2 + 0.56}]
foreach x [list -$x_guard $x_guard] {
    vwire metal1 $x $y_ring_bottom $y_res 0.3
}

# rf_in from the lower head of RS to the bottom edge
set y_rs_bottom [expr {$y_res - $rs_head}]
via 2 3 0 $y_rs_bottom
vwire metal3 0 $y_rs_bottom [expr {$y_ring_bottom - $rail_um/2}] 1.0

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------
foreach y [list $y_q4 $y_q3] s {1 -1} name {oip oin} {
    set y_near [expr {$y + $s*$tap_near}]
    pin ${name}_i metal3 -$x_ring $y_near
    pin ${name}_q metal3 $x_ring $y_near
}
pin rf_in metal3 0 [expr {$y_ring_bottom - $rail_um/2 + 0.2}]
pin vb_rf metal6 0 $y_cap
pin vss   metal1 0 $y_ring_bottom
# No device here uses vdd. Its pad only keeps the port for the top cell.
rect metal3 -1.0 [expr {$y_ring_top - 0.5}] 1.0 [expr {$y_ring_top + 0.5}]
label vdd c metal3

pin rf_int metal4 [expr {2*$p}] [expr {$y_a - 0.5*$row_gap + 1.5}]
pin c2     metal4 $p [expr {$y_a - 0.5*$row_gap + 1.5}]
pin e1     metal4 -$x_end [expr {$y_b - 1.5}]
pin e2     metal4 $x_end [expr {$y_b - 1.5}]

write_cell micromixer
