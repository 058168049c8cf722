# ------------------------------------------------------------------------------
# test_bus.tcl  Drawn test-bus select and transmission gates
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Seven slices stand side by side, one a select code. In each, five columns
# hold a PMOS over an NMOS: the three NAND inputs, the enable inverter and the
# transmission gate. The PMOS row hangs from the vdd rail and the NMOS row
# stands on the vss rail. The seven 100 kohm series resistors lie under the
# rows, one straight segment each along the whole cell.
# Nets that join a PMOS and the NMOS under it run straight through the
# channel on Metal2; the others rise to a Metal3 track.
set column_gap   1.6
set slice_gap    2.4
set y_nmos      -20.19
set series_l     192.0
set series_pitch 2.5
set channel      {nand s0 s0b s1 s1b s2 s2b tbus m en}

new_cell test_bus
set risers {}
set k 0
foreach net $channel {
    set track_y($net) [expr {-6.8 - $k}]
    incr k
}

#        column  pmos  w    nmos  w
set columns {
         a0      mpa   0.5  mna   1.0
         a1      mpa   0.5  mna   1.0
         a2      mpa   0.5  mna   1.0
         e       mpe   1.0  mne   0.5
         t       mpt   4.0  mnt   2.0
}

# Metal2 from the PMOS row to the NMOS row at x, and onto the net's track
proc through {net x y_top y_bottom {w 0.3}} {
    set y_track $::track_y($net)
    foreach other $::risers {
        lassign $other x_other low high net_other
        if {$net ne $net_other && abs($x - $x_other) < 0.8} {
            error "the riser of $net at x $x meets the riser of $net_other"
        }
    }
    lappend ::risers [list $x $y_bottom $y_top $net]
    vwire metal2 $x $y_top $y_bottom $w
    via 2 3 $x $y_track
    lappend ::track_x($net) $x
}

# Metal1 straps from the ring's sides to a rail
proc ring_straps {name side rail} {
    set y_ring [expr {$::fet($name,y) - $side*$::fet($name,ring)}]
    foreach edge {-1 1} {
        set x [expr {$::fet($name,x) + $edge*$::fet($name,ring_x)}]
        rect metal1 [expr {$x - 0.15}] $y_ring [expr {$x + 0.15}] $rail
    }
}

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------
set half [expr {(0.45 + 0.38)/2}]
set x [expr {$slice_gap + $half + 1.28}]
for {set code 1} {$code <= 7} {incr code} {
    set select [list [expr {$code & 1 ? "s0" : "s0b"}] \
        [expr {$code & 2 ? "s1" : "s1b"}] [expr {$code & 4 ? "s2" : "s2b"}]]
    set nand nand$code
    set en en$code
    set m m$code
    foreach net [list $nand $en $m] base {nand en m} {
        set track_y($net) $track_y($base)
    }

    set i 0
    foreach {column pmos w_p nmos w_n} $columns {
        set p $pmos$code$column
        set n $nmos$code$column
        fet $p sg13_hv_pmos $x [expr {-($w_p/2 + 0.59)}] $w_p 0.45 1
        fet $n sg13_hv_nmos $x [expr {$y_nmos + $w_n/2 + 0.59}] $w_n 0.45 1
        bar_pad $p 1
        bar_pad $n -1
        ring_straps $p -1 0.3
        ring_straps $n 1 [expr {$y_nmos - 0.3}]
        set y_p $::fet($p,y)
        set y_n $::fet($n,y)
        set x_left [expr {$::fet($p,left) - 0.8}]
        lassign [gate_cut $p -1] x_gate y_gate_p
        lassign [gate_cut $n 1] x_gate y_gate_n

        switch $column {
            a0 - a1 - a2 {
                through [lindex $select $i] $x $y_gate_p $y_gate_n 0.2
                stub $p 1 0 [expr {$x + $::fet($p,ring_x) + 0.15}]
                ring_cut $p 1 0
                if {$column eq "a0"} {
                    stub $p 0 0 $x_left
                    stub $n 0 0 $x_left
                    through $nand $x_left $y_p $y_n
                } else {
                    riser $nand $x_left [stub $p 0 0 $x_left]
                }
                if {$column eq "a2"} {
                    stub $n 1 0 [expr {$x + $::fet($n,ring_x) + 0.15}]
                    ring_cut $n 1 0
                } else {
                    set next [expr {$x + 2*($half + 1.28) + $column_gap}]
                    stub $n 1 0 [expr {$next - $half + 0.15}]
                    cut1 [expr {$next - $half}] $y_n
                }
            }
            e {
                through $nand $x $y_gate_p $y_gate_n 0.2
                stub $p 0 0 $x_left
                stub $n 0 0 $x_left
                through $en $x_left $y_p $y_n
                foreach device [list $p $n] {
                    stub $device 1 0 [expr {$x + $::fet($device,ring_x) + 0.15}]
                    ring_cut $device 1 0
                }
            }
            t {
                riser $nand $x $y_gate_p 0.2
                riser $en $x $y_gate_n 0.2
                stub $p 0 0 $x_left
                stub $n 0 0 $x_left
                through $m $x_left $y_p $y_n
                set x_bus [expr {$::fet($p,right) + 0.6}]
                stub $p 1 0 $x_bus
                stub $n 1 0 $x_bus
                through tbus $x_bus $y_p $y_n
            }
        }
        if {$column eq "a2"} {
            set x_resistor $x
        }
        set x_last $x
        set x [expr {$x + 2*($half + 1.28) + ($column eq "t" ? $slice_gap : $column_gap)}]
        incr i
    }

    set x_series($code) [expr {$x_resistor + 6.86}]
    pin $en metal3 [lindex [lsort -real $track_x($en)] 0] $track_y($en)
}
set x_right [expr {$x - $slice_gap}]

# ------------------------------------------------------------------------------
# Series resistors
# ------------------------------------------------------------------------------
# One segment each keeps the extraction as light as the schematic, which the
# whole-macro benches simulate. n leaves at the left head, and m runs back
# on Metal3 over its own resistor to its slice, where it rises on Metal4.
set x_c [expr {max($x_right/2, $series_l/2 + 1.5)}]
set head [expr {$series_l/2 + 0.24}]
set ring [expr {$series_l/2 + 0.99}]
set y_r [expr {$y_nmos - 1.3 + 0.03 - 0.89}]
for {set code 1} {$code <= 7} {incr code} {
    device rs$code rppd $x_c $y_r w 0.5 l $series_l bar 0
    reorient rs$code $x_c $y_r 90
    set x_n [expr {$x_c - $head}]
    hwire metal2 $y_r $x_n [expr {$x_c - $ring - 0.8}] 0.3
    pin n$code metal2 [expr {$x_c - $ring - 0.8}] $y_r
    set x_m [expr {$x_c + $head}]
    via 2 3 $x_m $y_r
    hwire metal3 $y_r $x_series($code) $x_m
    via 3 4 $x_series($code) $y_r
    vwire metal4 $x_series($code) $y_r $track_y(m$code)
    via 3 4 $x_series($code) $track_y(m$code)
    lappend track_x(m$code) $x_series($code)
    set y_bottom $y_r
    set y_r [expr {$y_r - $series_pitch}]
}

# rings joined at both ends and up to the vss rail
foreach side {-1 1} {
    set x [expr {$x_c + $side*$ring}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_bottom - 0.89}] [expr {$x + 0.15}] [expr {$y_nmos - 0.3}]
}

# ------------------------------------------------------------------------------
# Rails and ports
# ------------------------------------------------------------------------------
set x_low [expr {min(0.5, $x_c - $ring - 0.15)}]
set x_high [expr {max($x_right, $x_c + $ring + 0.15)}]
rect metal1 0.5 0.3 $x_right 1.3
rect metal1 $x_low [expr {$y_nmos - 1.3}] $x_high [expr {$y_nmos - 0.3}]

foreach net {s0 s0b s1 s1b s2 s2b tbus} {
    lappend track_x($net) 0.5
}
draw_tracks
foreach net {s0 s0b s1 s1b s2 s2b tbus} {
    pin $net metal3 0.5 $track_y($net)
}
pin vdd metal1 1.0 0.8
pin vss metal1 1.0 [expr {$y_nmos - 0.8}]

write_cell test_bus
