# ------------------------------------------------------------------------------
# if_amp.tcl  Drawn IF amplifier for Iroise-Quad
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows run across the cell's axis, p side left and n side right, each device
# of a pair the mirror image of the other. Nets run as Metal3 tracks in the
# channel between two rows, reached by Metal4 drops; three nets link the
# channels on Metal5. vdd (Metal2) and vss (Metal1) spines run down both
# edges, with the sense and common-mode return resistors outside them.
set track_um         1.0
set gap_um           2.2
set x_vdd            39.8
set x_vss            41.1
set x_column         {42.4 44.9}
set x_ctail_link     -38.5
set x_ncm_link       38.5
set x_pin            36.0

# Feedback pair as two series bars of the input bar's length, so that the
# ratio is set by identical units; the pair sums to 30.42 um against the
# schematic's 30.68 um bar, the same resistance with one more pair of heads.
set unit_l           15.21
# Sense and return resistors folded into two bars with heads at one end,
# each pair equal in resistance to the schematic's single bar.
set sense_l          38.65
set return_l         28.92

# ------------------------------------------------------------------------------
# Shared procedures and kit cells
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every MOS has its own guard ring, gates tied on both bars and bare Metal1
# strips. A mirrored device counts its strips from the right, so a pair
# routed with the same strip numbers is drawn as mirror images.
proc mos {name type x y w l nf {mirror 0}} {
    device $name $type $x $y w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    set pitch [expr {$l + 0.38}]
    set ::dev($name,x0)     [expr {$x - $nf*$pitch/2}]
    set ::dev($name,pitch)  $pitch
    set ::dev($name,nf)     $nf
    set ::dev($name,y)      $y
    set ::dev($name,mirror) $mirror
    set ::dev($name,gate)   [expr {$w/2.0 + 0.22}]
    set ::dev($name,ring)   [expr {$w/2.0 + 0.59}]
}

proc strip_x {name k} {
    if {$::dev($name,mirror)} {
        set k [expr {$::dev($name,nf) - $k}]
    }
    expr {$::dev($name,x0) + $k*$::dev($name,pitch)}
}

# Strap the source (even) or drain (odd) strips on Metal2
proc strap {name parity offset} {
    set y [expr {$::dev($name,y) + $offset}]
    set xs {}
    for {set k $parity} {$k <= $::dev($name,nf)} {incr k 2} {
        via 1 2 [strip_x $name $k] $y
        lappend xs [strip_x $name $k]
    }
    if {[llength $xs] > 1} {
        hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return $y
}

# Ring tied to the outer source strip
proc tie_ring {name} {
    set x [strip_x $name 0]
    set edge [expr {$::dev($name,mirror) ? $x + 0.59 : $x - 0.59}]
    rect metal1 $edge [expr {$::dev($name,y) - 0.75}] $x [expr {$::dev($name,y) + 0.75}]
}

# Drain, source and gate of one MOS, each given as {net channel} or left
# empty, dropped at strip numbers kd, ks and kg. Each strap lies on the side
# of its channel; the gate drops from the bar on that side.
proc route {name d s g kd ks kg} {
    set y $::dev($name,y)
    set dir_d [side_of $d $y 1]
    set dir_s [side_of $s $y [expr {-$dir_d}]]
    if {$dir_s == $dir_d} { set dir_s [expr {-$dir_d}] }
    # Straps lie 0.5 um off the row's axis, or nearer where a narrow device's
    # gate bar would come within 0.24 um of a strap on its side: both are
    # 0.5 um wide lines with a long parallel run (kit rule Mn.e)
    set off [expr {min(0.5, $::dev($name,gate) - 0.78)}]
    set y_d [strap $name 1 [expr {$off*$dir_d}]]
    set y_s [strap $name 0 [expr {$off*$dir_s}]]
    if {$d ne ""} { drop [lindex $d 0] [strip_x $name $kd] $y_d [lindex $d 1] }
    if {$s ne ""} { drop [lindex $s 0] [strip_x $name $ks] $y_s [lindex $s 1] }
    if {$g ne ""} {
        set y_g [expr {$y + [side_of $g $y 1]*$::dev($name,gate)}]
        hwire metal2 $y_g [strip_x $name 0] [strip_x $name $::dev($name,nf)]
        drop [lindex $g 0] [strip_x $name $kg] $y_g [lindex $g 1]
    }
    return $y_d
}

proc side_of {terminal y default} {
    if {$terminal eq ""} { return $default }
    expr {$::channel([lindex $terminal 1]) > $y ? 1 : -1}
}

# Poly resistor with its head positions
proc res {name x y w l} {
    device $name rppd $x $y w $w l $l bar 0
    set ::res($name,top)    [expr {$y + $l/2 + 0.28}]
    set ::res($name,bottom) [expr {$y - $l/2 - 0.28}]
    set ::res($name,ring)   [expr {$y - $l/2 - 1.07}]
}

# MIM capacitor centred on the top plate's track: the bottom plate takes a via
# stack from its own track below the plate, the top plate a TopMetal1 strap
# to an island beside it on side s
proc mim {name x w channel top bottom s} {
    set y [track_y $top $channel]
    device $name cap_cmim $x $y w $w l $w
    set x_island [expr {$x + $s*($w/2 + 1.8)}]
    hwire metal6 $y $x $x_island 2.0
    via5 $x_island $y
    stack $top $x_island $channel
    stack $bottom $x $channel
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
proc channel {name y nets} {
    set ::channel($name) $y
    set k 0
    foreach net $nets {
        set ::slot($name,$net) $k
        incr k
    }
    return [expr {$y - ($k - 1)*$::track_um}]
}

proc track_y {net channel} {
    expr {$::channel($channel) - $::slot($channel,$net)*$::track_um}
}

# Drop from Metal2 (or Metal1) to a track of a net
proc drop {net x y channel {from 2}} {
    set y_track [track_y $net $channel]
    via $from 4 $x $y
    vwire metal4 $x $y $y_track
    via 3 4 $x $y_track
    lappend ::track($channel,$net) $x
}

# Via stack from a track to Metal5
proc stack {net x channel} {
    via 3 5 $x [track_y $net $channel]
    lappend ::track($channel,$net) $x
}

# Metal5 link between the tracks of a net in two channels
proc link {net x from to} {
    stack $net $x $from
    stack $net $x $to
    vwire metal5 $x [track_y $net $from] [track_y $net $to]
}

proc channel_tracks {} {
    foreach key [array names ::track] {
        lassign [split $key ,] channel net
        set xs [lsort -real $::track($key)]
        hwire metal3 [track_y $net $channel] [lindex $xs 0] [lindex $xs end]
    }
}

# Track ends on both spines of a supply
proc to_spines {net channel} {
    set x [expr {$net eq "vdd" ? $::x_vdd : $::x_vss}]
    set from [expr {$net eq "vdd" ? 2 : 1}]
    foreach s {-1 1} {
        via $from 3 [expr {$s*$x}] [track_y $net $channel]
        lappend ::track($channel,$net) [expr {$s*$x}]
    }
}

# Metal1 rail across a row at a height, out to both spines of a supply
proc rail {net y} {
    set x [expr {$net eq "vdd" ? $::x_vdd : $::x_vss}]
    rect metal1 [expr {-$x}] [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    if {$net eq "vdd"} {
        foreach s {-1 1} { via 1 2 [expr {$s*$x}] $y }
    }
}

# ------------------------------------------------------------------------------
# Rows, top to bottom
# ------------------------------------------------------------------------------
new_cell if_amp

# input switch, pmos above nmos; pairs A, B inside and C, D outside
set x_in    [expr {$gap_um/2 + 6.26}]
set x_out   [expr {$x_in + 12.52 + $gap_um}]
set y_p     -5.86
set y_end   [channel c1 [expr {$y_p - 5.36 - 0.8}] {swap swapb inp inn sp sn}]
set y_n     [expr {$y_end - 0.8 - 3.51}]
set y_end   [channel c2 [expr {$y_n - 3.51 - 0.8}] {sp sn mp mn}]
foreach s {-1 1} side {p n} other {n p} mirror {0 1} {
    foreach pair {in out} swap {swap swapb} swap_b {swapb swap} drain [list s$side s$other] {
        set x [expr {$s*[set x_$pair]}]
        set name ${pair}_$side
        mos mp$name sg13_hv_pmos $x $y_p 8 0.45 12 $mirror
        route mp$name [list $drain c1] [list in$side c1] [list $swap c1] 11 0 2
        mos mn$name sg13_hv_nmos $x $y_n 5 0.45 2 $mirror
        set y_d [route mn$name [list $drain c1] [list in$side c1] [list $swap_b c1] 1 0 2]
        drop $drain [strip_x mn$name 1] $y_d c2
    }
}
rail vdd [expr {$y_p + $::dev(mpin_p,ring)}]
rail vss [expr {$y_n - $::dev(mnin_p,ring)}]

# input and feedback bars, interdigitated; rfp1 and rfp2 make RFP
set y_r     [expr {$y_end - 0.8 - $unit_l/2 - 0.28}]
set bars    {rfp1 mp xp rfn1 mn xn rip sp xp rin sn xn rfp2 mp fbp rfn2 mn fbn}
set y_end   [channel c3 [expr {$y_r - $unit_l/2 - 1.17 - 0.8}] {xp xn fbp fbn cms vcm}]
set k 0
foreach {name top bottom} $bars {
    set x [expr {($k - 2.5)*3.0}]
    res $name $x $y_r 1 $unit_l
    drop $top $x $::res($name,top) c2
    drop $bottom $x $::res($name,bottom) c3
    incr k
}
rail vss [expr {$::res(rip,ring) + 0.08}]

# first stage pair as ABBA, common-mode pair, ncm mirror
set y_1     [expr {$y_end - 0.8 - 3.86}]
set x_m2    [expr {$gap_um/2 + 2.59}]
set x_m1    [expr {$x_m2 + 5.18 + $gap_um}]
set x_m9    [expr {$x_m1 + 2.59 + $gap_um + 2.69}]
set x_m14   [expr {$x_m9 + 2.69 + $gap_um + 1.81}]
set x_m13   [expr {$x_m14 + 1.81 + $gap_um + 2.16}]
set y_end   [channel c4 [expr {$y_1 - 3.86 - 0.8}] {tail ctail ncm vss vdd s1n s1p c1 c2 cmx}]
foreach s {-1 1} side {a b} mirror {0 1} cm {m9 m10} c {c1 c2} vg {cms vcm} {
    mos m1$side sg13_hv_nmos [expr {$s*$x_m1}] $y_1 5 0.45 4 $mirror
    route m1$side {s1n c4} {tail c4} {xp c3} 3 0 2
    mos m2$side sg13_hv_nmos [expr {$s*$x_m2}] $y_1 5 0.45 4 $mirror
    route m2$side {s1p c4} {tail c4} {xn c3} 3 0 2.5
    mos $cm sg13_hv_nmos [expr {$s*$x_m9}] $y_1 5 0.5 4 $mirror
    route $cm [list $c c4] {ctail c4} [list $vg c3] 1 0 2
    mos m14$side sg13_hv_nmos [expr {$s*$x_m14}] $y_1 2 0.5 2 $mirror
    route m14$side {ncm c4} {vss c4} {ncm c4} 1 0 2
    mos m13$side sg13_hv_pmos [expr {$s*$x_m13}] $y_1 5 0.5 2 $mirror
    route m13$side {ncm c4} {vdd c4} {c1 c4} 1 0 2
    tie_ring m14$side
    tie_ring m13$side
}

# rings of the 5 um nmos, joined above the row and dropped in the gaps
set y_ring  [expr {$y_1 + $::dev(m1a,ring)}]
set x_ring  [expr {$x_m9 + 2.69 + $gap_um/2}]
rect metal1 [expr {-$x_ring - 0.25}] [expr {$y_ring - 0.08}] [expr {$x_ring + 0.25}] [expr {$y_ring + 0.08}]
foreach s {-1 1} {
    drop vss [expr {$s*$x_ring}] $y_ring c4 1
}

# loads, second stage, c1 and c2 diodes, zero resistors
set y_2     [expr {$y_end - 0.8 - 5.36}]
set x_ml    [expr {$gap_um/2 + 2.94}]
set x_m6    [expr {$x_ml + 2.94 + $gap_um + 7.92}]
set x_m11   [expr {$x_m6 + 7.92 + $gap_um + 2.16}]
set x_rz    [expr {$x_m11 + 2.16 + $gap_um + 1.74}]
set y_end   [channel c5 [expr {$y_2 - 5.36 - 0.8}] {vdd zp zn outp outn}]
foreach s {-1 1} side {p n} mirror {0 1} ml {ml2 ml1} md {m11 m12} c {c1 c2} {
    mos $ml sg13_hv_pmos [expr {$s*$x_ml}] $y_2 8 0.45 4 $mirror
    route $ml [list s1$side c4] {vdd c5} {cmx c4} 1 0 3
    mos m6$side sg13_hv_pmos [expr {$s*$x_m6}] $y_2 8 0.45 16 $mirror
    route m6$side [list out$side c5] {vdd c5} [list s1$side c4] 3 0 12
    mos $md sg13_hv_pmos [expr {$s*$x_m11}] $y_2 5 0.5 2 $mirror
    route $md [list $c c4] {vdd c5} [list $c c4] 1 0 2
    foreach name [list $ml m6$side $md] { tie_ring $name }
    set x [expr {$s*$x_rz}]
    res rz$side $x $y_2 2 7.45
    drop s1$side $x $::res(rz$side,top) c4
    drop z$side $x $::res(rz$side,bottom) c5
    rect metal1 [expr {$s*$x_vss}] [expr {$y_2 - 0.2}] [expr {$x + $s*1.5}] [expr {$y_2 + 0.2}]
}

# output current sinks
set y_3     [expr {$y_end - 0.8 - 2.01}]
set x_m7    [expr {$gap_um/2 + 14.57}]
set y_end   [channel c6 [expr {$y_3 - 2.01 - 0.8}] {vss outp outn ibias ncm tail ctail}]
foreach s {-1 1} side {p n} mirror {0 1} {
    mos m7$side sg13_hv_nmos [expr {$s*$x_m7}] $y_3 2 0.5 31 $mirror
    set y_d [route m7$side [list out$side c6] {vss c6} {ibias c6} 15 0 20]
    drop out$side [strip_x m7$side 15] $y_d c5
    tie_ring m7$side
}

# tail mirror around MT1, common-mode sinks outside, bias diode left
set y_4     [expr {$y_end - 0.8 - 2.01}]
set x_mt2   [expr {8.85 + $gap_um + 1.81}]
set x_mb    [expr {$x_mt2 + 1.81 + $gap_um + 1.37}]
set x_m8    [expr {$x_mb + 1.37 + $gap_um + 6.21}]
set y_end   [channel c7 [expr {$y_4 - 2.01 - 0.8}] {vss}]
mos mt1 sg13_hv_nmos 0 $y_4 2 0.5 18
route mt1 {tail c6} {vss c7} {ibias c6} 9 0 3
mos mb sg13_hv_nmos [expr {-$x_mb}] $y_4 2 0.5 1
route mb {ibias c6} {vss c7} {ibias c6} 1 0 0
foreach name {mt1 mb} { tie_ring $name }
foreach s {-1 1} side {p n} mirror {0 1} {
    mos mt2$side sg13_hv_nmos [expr {$s*$x_mt2}] $y_4 2 0.5 2 $mirror
    route mt2$side {ctail c6} {vss c7} {ibias c6} 1 0 2
    mos m8$side sg13_hv_nmos [expr {$s*$x_m8}] $y_4 2 0.5 12 $mirror
    route m8$side [list out$side c6] {vss c7} {ncm c6} 1 0 6
    foreach name [list mt2$side m8$side] { tie_ring $name }
}
set y_bottom [expr {$y_end - 0.8}]

# ------------------------------------------------------------------------------
# Capacitors and links
# ------------------------------------------------------------------------------
mim cfp -14.0 5.77 c3 xp fbp -1
mim cfn  14.0 5.77 c3 xn fbn 1
mim csp -29.0 7.3 c3 fbp cms 1
mim csn  29.0 7.3 c3 fbn cms -1
mim ccp -12.0 12.11 c5 zp outp 1
mim ccn  12.0 12.11 c5 zn outn -1

link tail  0.0 c4 c6
link ctail $x_ctail_link c4 c6
link ncm   $x_ncm_link c4 c6

# ------------------------------------------------------------------------------
# Sense and return resistors outside the spines
# ------------------------------------------------------------------------------
# Sense pairs hang above c3 with heads at the bottom, return pairs below c4
# with heads at the top; each pair is joined at its far end.
lassign $x_column x_inner x_outer
set y_head  [expr {[track_y xp c3] + 1.2}]
set y_rs    [expr {$y_head + $sense_l/2 + 0.28}]
set y_return [expr {[track_y cmx c4] - 1.2}]
set y_rc    [expr {$y_return - $return_l/2 - 0.28}]
foreach s {-1 1} side {p n} {
    set x1 [expr {$s*$x_inner}]
    set x2 [expr {$s*$x_outer}]
    res rs${side}1 $x1 $y_rs 0.5 $sense_l
    res rs${side}2 $x2 $y_rs 0.5 $sense_l
    drop fb$side $x1 $y_head c3
    drop cms $x2 $y_head c3
    hwire metal2 $::res(rs${side}1,top) $x1 $x2
    res rc${side}1 $x1 $y_rc 0.5 $return_l
    res rc${side}2 $x2 $y_rc 0.5 $return_l
    drop s1$side $x1 $y_return c4
    drop cmx $x2 $y_return c4
    hwire metal2 $::res(rc${side}1,bottom) $x1 $x2
    foreach y [list $y_rs $y_rc] {
        rect metal1 [expr {$x1 + $s*0.8}] [expr {$y - 0.2}] [expr {$x2 - $s*0.8}] [expr {$y + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Supplies and ports
# ------------------------------------------------------------------------------
to_spines vdd c4
to_spines vdd c5
to_spines vss c4
to_spines vss c6
to_spines vss c7
foreach s {-1 1} {
    vwire metal2 [expr {$s*$x_vdd}] 0 $y_bottom 1.0
    vwire metal1 [expr {$s*$x_vss}] 0 $y_bottom 1.0
}

foreach {net ch x} [list inp c1 -$x_pin inn c1 $x_pin swap c1 -$x_pin swapb c1 $x_pin \
        fbp c3 -$x_pin fbn c3 $x_pin vcm c3 $x_pin outp c5 -$x_pin outn c5 $x_pin \
        ibias c6 -$x_pin] {
    lappend ::track($ch,$net) $x
    pin $net metal3 $x [track_y $net $ch]
}
channel_tracks
pin vdd metal2 -$x_vdd [expr {$y_bottom + 1.0}]
pin vss metal1 -$x_vss [expr {$y_bottom + 1.0}]

write_cell if_amp
