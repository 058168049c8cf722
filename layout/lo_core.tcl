# ------------------------------------------------------------------------------
# lo_core.tcl  Drawn LO core for Iroise-Quad
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# quad
set quad_cap_um      20.0
set quad_rb_w        0.5
set quad_rb_l        8.0
set quad_rl_w        2.0
set quad_rl_l        8.27
set quad_pitch       8.0

# quadrature network, varactor bank unit and bit resistors
set bank_a_w         11.0
set bank_b_w         7.0
set bank_l           2.0
set bank_fingers     1
set bank_r_w         0.5
set bank_r_l         40.0

set c1_um            30.0
set c2_um            11.58
set rt_w             20.0
set rti_l            4.76
set rtq_l            9.6

# limiting balun
set balun_cc_um      14.0
set balun_cd_um      20.0
set balun_rb_w       0.5
set balun_rb_l       10.0
set balun_rl_w       4.0
set balun_rl_l       1.15
set balun_ca_um      14.0
set balun_rp_w       4.0
set balun_rp_l       4.85
set balun_re_w       4.0
set balun_re_l       23.6
set balun_rk_w       0.5
set balun_rk_l       57.4
set balun_mt_w       4.0
set balun_mt_l       1.0
set balun_mt_nf      32

# balun DAC
set dac_n_w          4.0
set dac_n_l          1.0
set dac_p_w          2.0
set dac_p_l          2.0
set dac_sw_w         1.0
set dac_sw_l         0.5
set dac_fingers      {mr 8 mm 2 mpd 20 mfi 33 mfq 34 mdi 2 mdq 2}

# core floorplan
set core_x_half       40.0
set core_gap          5.0
set core_axis_lane    14.0
set core_spine_offset 48.0

# ------------------------------------------------------------------------------
# Shared procedures and kit cells
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Switching quad
# ------------------------------------------------------------------------------
# Emitter pairs sit outside (Q1, Q2 on emp) and inside (Q3, Q4 on emn) so that
# both pairs share the row's centre, and the cell is mirror-symmetric with p
# and n swapped.
proc draw_quad {} {
    global quad_cap_um quad_rb_w quad_rb_l quad_rl_w quad_rl_l quad_pitch

    new_cell quad
    set p $quad_pitch
    set xq1 [expr {-1.5*$p}]
    set xq3 [expr {-0.5*$p}]
    set xq4 [expr {0.5*$p}]
    set xq2 [expr {1.5*$p}]

    # bus heights
    set y_outp   6.0
    set y_outn   7.5
    set y_bp    -6.0
    set y_bn    -7.5
    set y_emp   -9.0
    set y_emn  -10.5
    set y_vblo   2.5

    # transistors
    foreach {name x} [list q1 $xq1 q3 $xq3 q4 $xq4 q2 $xq2] {
        place $name npn13G2 $x 0
    }

    # collectors
    foreach {x y} [list $xq1 $y_outp $xq3 $y_outp $xq4 $y_outn $xq2 $y_outn] {
        rect metal1 [expr {$x - 0.25}] 1.01 [expr {$x + 0.25}] 4.75
        via 1 2 $x 4.5
        vwire metal2 $x 4.5 $y
        via 2 3 $x $y
    }

    # bases
    foreach {x y} [list $xq1 $y_bp $xq3 $y_bn $xq4 $y_bp $xq2 $y_bn] {
        rect metal1 [expr {$x - 0.25}] -4.75 [expr {$x + 0.25}] -1.01
        via 1 2 $x -4.5
        vwire metal2 $x -4.5 $y
        via 2 3 $x $y
    }

    # emitters
    via 2 3 $xq3 0
    via 2 3 $xq4 0
    hwire metal3 0 $xq3 $xq4
    via 3 4 0 0
    vwire metal4 0 0 $y_emn
    via 3 4 0 $y_emn
    foreach x [list $xq1 $xq2] {
        via 2 4 $x 0
        vwire metal4 $x 0 $y_emp
        via 3 4 $x $y_emp
    }

    # loads
    set y_rl [expr {$y_outn + 3.0 + $quad_rl_l/2 + 1.2}]
    set xl [expr {-$p}]
    set xr $p
    device rlp rppd $xl $y_rl w $quad_rl_w l $quad_rl_l bar 0
    device rln rppd $xr $y_rl w $quad_rl_w l $quad_rl_l bar 0
    set rl_end [expr {$quad_rl_l/2 + 0.28}]
    set y_vdd [expr {$y_rl + $rl_end + 3.0}]
    set y_vss [expr {$y_vdd + 2.0}]
    foreach {x y} [list $xl $y_outp $xr $y_outn] {
        vwire metal2 $x [expr {$y_rl - $rl_end}] $y
        via 2 3 $x $y
        vwire metal2 $x [expr {$y_rl + $rl_end}] $y_vdd
        via 2 3 $x $y_vdd
    }

    # bias resistors
    set xb [expr {2.25*$p}]
    set y_rb -3.0
    set rb_end [expr {$quad_rb_l/2 + 0.28}]
    device rbp rppd [expr {-$xb}] $y_rb w $quad_rb_w l $quad_rb_l bar 0
    device rbn rppd $xb $y_rb w $quad_rb_w l $quad_rb_l bar 0
    foreach {x y} [list [expr {-$xb}] $y_bp $xb $y_bn] {
        via 2 3 $x [expr {$y_rb - $rb_end}]
        vwire metal3 $x [expr {$y_rb - $rb_end}] $y
        via 2 4 $x [expr {$y_rb + $rb_end}]
        vwire metal4 $x [expr {$y_rb + $rb_end}] $y_vblo
    }

    # coupling capacitors
    set y_cap [expr {$y_emn - 4.0 - $quad_cap_um/2}]
    set x_plate [expr {$quad_cap_um/2 + 0.1}]
    device cp cap_cmim $xq1 $y_cap w $quad_cap_um l $quad_cap_um
    device cn cap_cmim $xq2 $y_cap w $quad_cap_um l $quad_cap_um
    set x_cp [expr {$xq1 + $x_plate}]
    set x_cn [expr {$xq2 + $x_plate}]
    via 4 5 $x_cp $y_cap
    vwire metal4 $x_cp $y_cap $y_bp
    via 3 4 $x_cp $y_bp
    via 4 5 $x_cn $y_cap
    vwire metal4 $x_cn $y_cap $y_bn
    via 3 4 $x_cn $y_bn

    # buses
    hwire metal3 $y_outp [expr {$xq1}] $xq3
    hwire metal3 $y_outn $xq4 $xq2
    hwire metal3 $y_bp [expr {-$xb}] $xq4
    hwire metal3 $y_bn $xq3 $x_cn
    hwire metal3 $y_emp $xq1 [expr {$xb + 3}]
    hwire metal3 $y_emn 0 [expr {$xb + 3}]
    hwire metal4 $y_vblo [expr {-$xb}] $xb
    hwire metal3 $y_vdd $xl $xr $::rail_um

    # substrate ties
    set x_tie [expr {$xb + 3.0}]
    foreach s {-1 1} {
        vwire metal1 [expr {$s*$x_tie}] [expr {$y_rb - 2}] $y_vss $::rail_um
        hwire metal1 $y_rb [expr {$s*($xb + 0.8)}] [expr {$s*$x_tie}]
    }
    hwire metal1 $y_vss [expr {-$x_tie}] $x_tie $::rail_um
    foreach x [list $xl $xr] {
        vwire metal1 $x [expr {$y_rl + $rl_end + 1.0}] $y_vss
    }

    # ports
    pin lop  metal6 $xq1 $y_cap
    pin lon  metal6 $xq2 $y_cap
    pin emp  metal3 [expr {$xb + 3}] $y_emp
    pin emn  metal3 [expr {$xb + 3}] $y_emn
    pin outp metal3 $xq1 $y_outp
    pin outn metal3 $xq2 $y_outn
    pin vb_lo metal4 0 $y_vblo
    pin vdd  metal3 0 $y_vdd
    pin vss  metal1 0 $y_vss

    set ::quad(y_lo)    $y_cap
    set ::quad(y_vdd)   $y_vdd
    set ::quad(x_vdd)   $xr
    set ::quad(y_vss)   $y_vss
    set ::quad(x_vss)   $x_tie
    set ::quad(y_vblo)  $y_vblo
    set ::quad(x_vblo)  $xb
    set ::quad(x_em)    [expr {$xb + 3}]
    set ::quad(y_emp)   $y_emp
    set ::quad(y_emn)   $y_emn
    set ::quad(x_out)   $xq2
    set ::quad(y_outp)  $y_outp
    set ::quad(y_outn)  $y_outn
    set ::quad(bottom)  [expr {$y_cap - $quad_cap_um/2 - 0.6}]
    set ::quad(top)     [expr {$y_vss + 0.5}]
}

# ------------------------------------------------------------------------------
# Varactor bank
# ------------------------------------------------------------------------------
# Bit k holds one pmos of bank_fingers*2^k fingers on each arm net (gate_p
# above, gate_n flipped below), all sources and drains on the bit's own node,
# and one rppd of width bank_r_w*2^k to its code pin. Every finger is the same
# unit.
proc draw_bank {name w} {
    global bank_l bank_fingers bank_r_w bank_r_l

    new_cell $name
    set pitch   [expr {$bank_l + 0.38}]
    set half_h  [expr {$w/2 + 1.36}]
    set dy      [expr {2*$half_h + 2.0}]
    set y_n     [expr {-$dy}]
    set y_gate  [expr {$w/2 + 0.22}]
    set y_gp    [expr {$half_h + 2.0}]
    set y_gn    [expr {$y_n - $half_h - 2.0}]
    set r_end   [expr {$bank_r_l/2 + 0.28}]
    set r_pitch [expr {2*$r_end + 4.0}]
    set y_ring  [expr {$y_gp + 14.0}]
    set mos     [list l $bank_l guard 1 conn_gates 1 viasrc 0 viadrn 0]

    set x 0.0
    set x_right 0.0
    for {set k 0} {$k < 4} {incr k} {
        set nf [expr {$bank_fingers << $k}]
        set half_w [expr {$nf*$pitch/2 + 1.28}]
        set xc [expr {$x + 2.5 + $half_w}]
        set x_sd0 [expr {$xc - $nf*$pitch/2}]
        set x_sd1 [expr {$xc + $nf*$pitch/2}]
        set x_out [expr {$x + 1.0}]

        # varactor pair
        device mp$k sg13_hv_pmos $xc 0 w $w nf $nf {*}$mos
        device mn$k sg13_hv_pmos $xc $y_n w $w nf $nf {*}$mos
        reorient mn$k $xc $y_n v

        # sources and drains
        foreach y [list 0 $y_n] {
            for {set f 0} {$f <= $nf} {incr f} {
                via 1 2 [expr {$x_sd0 + $f*$pitch}] $y
            }
            hwire metal2 $y $x_out $x_sd1
        }

        # gates
        set x_g [expr {$x_sd0 + $pitch/2}]
        via 2 4 $x_g $y_gate
        vwire metal4 $x_g $y_gate $y_gp
        via 2 4 $x_g [expr {$y_n - $y_gate}]
        vwire metal4 $x_g [expr {$y_n - $y_gate}] $y_gn

        # wells, joined along the guard rings' right sides so that no ring
        # gets wider beside its gate bar (M1.e)
        rect metal1 [expr {$x_sd1 + 0.43}] [expr {-$half_h + 0.69}] [expr {$x_sd1 + 0.59}] [expr {$y_n + $half_h - 0.69}]

        # bit resistor, rotated, guard rings aligned at the top
        set r_w [expr {$bank_r_w * (1 << $k)}]
        set xr [expr {$k*$r_pitch + $r_end + 1.5}]
        set y_r [expr {$y_ring - $r_w/2 - 0.64}]
        device ra$k rppd $xr $y_r w $r_w l $bank_r_l bar 0
        reorient ra$k $xr $y_r 90
        set y_track [expr {$y_gp + 1.5 + 1.0*$k}]
        vwire metal2 $x_out $y_n $y_track
        via 2 3 $x_out $y_track
        set x_ra [expr {$xr - $r_end}]
        hwire metal3 $y_track $x_out $x_ra
        via 2 3 $x_ra $y_track
        vwire metal2 $x_ra $y_track $y_r
        set x_rb [expr {$xr + $r_end}]
        vwire metal2 $x_rb $y_r [expr {$y_ring + 3.0}]
        pin c$k metal2 $x_rb [expr {$y_ring + 3.0}]
        set ::bank($name,c$k) [list $x_rb [expr {$y_ring + 3.0}]]

        set x [expr {$xc + $half_w}]
        set x_right [expr {max($x, $xr + $r_end + 2.0)}]
    }

    # gate buses
    hwire metal4 $y_gp 0 $x
    hwire metal4 $y_gn 0 $x
    pin gate_p metal4 0 $y_gp
    pin gate_n metal4 0 $y_gn

    # well rail
    hwire metal1 [expr {-$dy/2}] 0 $x
    pin vdd metal1 0 [expr {-$dy/2}]

    # resistor guard rings
    hwire metal1 [expr {$y_ring - 0.08}] 0 $x_right
    pin vss metal1 0 [expr {$y_ring - 0.08}]

    foreach key {y_gp y_gn} {
        set ::bank($name,$key) [set $key]
    }
    set ::bank($name,y_vdd) [expr {-$dy/2}]
    set ::bank($name,y_vss) [expr {$y_ring - 0.08}]
}

# ------------------------------------------------------------------------------
# Quadrature network
# ------------------------------------------------------------------------------
# Bank A is mirrored to the left of C1 and bank B runs to the right of C2, so
# both banks start at the centre where their arm nets are.
proc draw_quadgen {} {
    global c1_um c2_um rt_w rti_l rtq_l

    new_cell quadgen
    set x_bank 32.0
    place xba bank_a [expr {-$x_bank}] 0 0h
    place xbb bank_b $x_bank 0

    # capacitors and terminations
    set x_c1 -15.0
    set x_c2  15.0
    set y_c2  4.0
    set y_vss [expr {-$c1_um/2 - 0.6 - 2.0 - max($rti_l, $rtq_l) - 2.07}]
    set y_rti [expr {$y_vss + $rti_l/2 + 1.0}]
    set y_rtq [expr {$y_vss + $rtq_l/2 + 1.0}]
    device c1  cap_cmim $x_c1 0 w $c1_um l $c1_um
    device c2  cap_cmim $x_c2 $y_c2 w $c2_um l $c2_um
    device rti rppd $x_c1 $y_rti w $rt_w l $rti_l bar 0
    device rtq rppd $x_c2 $y_rtq w $rt_w l $rtq_l bar 0
    set rti_end [expr {$rti_l/2 + 0.28}]
    set rtq_end [expr {$rtq_l/2 + 0.28}]
    set y_top [expr {$::bank(bank_a,y_vss) + 6.0}]

    # lo_in: C1 top plate to bank A gates
    set y_gpa $::bank(bank_a,y_gp)
    set x_drop [expr {$x_c1 - $c1_um/2 - 3.0}]
    hwire metal6 $y_gpa $x_c1 $x_drop 2.0
    via5 $x_drop $y_gpa
    via 4 5 $x_drop $y_gpa
    hwire metal4 $y_gpa $x_drop [expr {-$x_bank}]

    # arm_i: C1 bottom plate, RTI and bank A arm gates
    set y_gna $::bank(bank_a,y_gn)
    set x_tab1 [expr {$x_c1 + $c1_um/2 + 0.1}]
    via 4 5 $x_tab1 0
    vwire metal4 $x_tab1 $y_top $y_gna
    hwire metal4 $y_gna $x_tab1 [expr {-$x_bank}]
    via 2 4 $x_c1 [expr {$y_rti + $rti_end}]
    vwire metal4 $x_c1 [expr {$y_rti + $rti_end}] $y_gna

    # mid_q: C2 top plate to bank B gates
    set y_gpb $::bank(bank_b,y_gp)
    set x_drop [expr {$x_c2 + $c2_um/2 + 3.6}]
    hwire metal6 $y_gpb $x_c2 $x_drop 2.0
    via5 $x_drop $y_gpb
    via 4 5 $x_drop $y_gpb
    hwire metal4 $y_gpb $x_drop $x_bank

    # arm_q: C2 bottom plate, RTQ and bank B arm gates
    set y_gnb $::bank(bank_b,y_gn)
    set x_tab2 [expr {$x_c2 + $c2_um/2 + 0.1}]
    via 4 5 $x_tab2 $y_c2
    vwire metal4 $x_tab2 $y_top $y_gnb
    hwire metal4 $y_gnb $x_c2 $x_bank
    via 2 4 $x_c2 [expr {$y_rtq + $rtq_end}]
    vwire metal4 $x_c2 [expr {$y_rtq + $rtq_end}] $y_gnb

    # wells
    set y_vdd -3.5
    foreach s {-1 1} name {bank_a bank_b} {
        set x [expr {$s*($x_bank - 0.5)}]
        vwire metal1 $x $::bank($name,y_vdd) $y_vdd
        hwire metal1 $::bank($name,y_vdd) $x [expr {$s*$x_bank}]
        via 1 2 $x $y_vdd
    }
    hwire metal2 $y_vdd [expr {-$x_bank + 0.5}] [expr {$x_bank - 0.5}]

    # substrate ties
    set y_vss_top [expr {($::bank(bank_a,y_vss) + $::bank(bank_b,y_vss))/2}]
    hwire metal1 $y_vss_top [expr {-$x_bank}] $x_bank $::rail_um
    foreach s {-1 1} name {bank_a bank_b} {
        vwire metal1 [expr {$s*$x_bank}] $y_vss_top $::bank($name,y_vss)
    }
    vwire metal1 0 $y_vss_top $y_vss
    hwire metal1 $y_vss [expr {$x_c1 - $rt_w/2}] [expr {$x_c2 + $rt_w/2}]
    foreach x [list $x_c1 $x_c2] y [list [expr {$y_rti - $rti_end}] [expr {$y_rtq - $rtq_end}]] {
        vwire metal2 $x $y $y_vss
        via 1 2 $x $y_vss
    }

    # ports
    pin lo_in metal6 $x_c1 0
    pin mid_q metal6 $x_c2 $y_c2
    pin arm_i metal4 $x_tab1 $y_top
    pin arm_q metal4 $x_tab2 $y_top
    pin vdd   metal2 0 $y_vdd
    pin vss   metal1 0 $y_vss_top
    set ::qg(x_arm_i) $x_tab1
    set ::qg(x_arm_q) $x_tab2
    set ::qg(y_arm)   $y_top
    set ::qg(x_lo_in) $x_c1
    set ::qg(x_mid_q) $x_c2
    set ::qg(y_mid_q) $y_c2
    set ::qg(x_vdd)   [expr {$x_bank - 0.5}]
    set ::qg(y_vdd)   $y_vdd
    set ::qg(y_vss_a) $::bank(bank_a,y_vss)
    set ::qg(y_vss_b) $::bank(bank_b,y_vss)
    set ::qg(x_bank)  $x_bank
    set ::qg(top)     [expr {$y_top + 0.25}]
    for {set k 0} {$k < 4} {incr k} {
        lassign $::bank(bank_a,c$k) x y
        pin ca$k metal2 [expr {-$x_bank - $x}] $y
        lassign $::bank(bank_b,c$k) x y
        pin cb$k metal2 [expr {$x_bank + $x}] $y
    }
}

# ------------------------------------------------------------------------------
# Limiting balun
# ------------------------------------------------------------------------------
# The pair Q1, Q2 and the cascodes Q3, Q4 stand in two rows on the cell's axis,
# with every device pair mirrored about it. Below the tail nmos come the
# cross-coupling capacitors CA and CB, the pre-stage Q5, Q6 with its loads
# and tail resistor, and at the bottom the input capacitor CC, where the arm
# net arrives, beside the decoupling capacitor CD.
proc draw_lo_balun {} {
    global balun_cc_um balun_cd_um balun_rb_w balun_rb_l balun_rl_w balun_rl_l
    global balun_rk_w balun_rk_l balun_mt_w balun_mt_l balun_mt_nf
    global balun_ca_um balun_rp_w balun_rp_l balun_re_w balun_re_l

    new_cell lo_balun
    set xp 4.0
    set y_casc 10.0
    foreach {name x y} [list q1 -$xp 0 q2 $xp 0 q3 -$xp $y_casc q4 $xp $y_casc] {
        place $name npn13G2 $x $y
    }

    # collector of the pair into the cascode emitter
    set y_c 7.0
    foreach s {-1 1} {
        set x [expr {$s*$xp}]
        rect metal1 [expr {$x - 0.25}] 1.01 [expr {$x + 0.25}] 3.75
        via 1 2 $x 3.5
        vwire metal2 $x 3.5 $y_casc
        via 2 3 $x $y_c
    }

    # cascode bases
    rect metal1 [expr {-$xp}] [expr {$y_casc - 1.26}] $xp [expr {$y_casc - 1.02}]
    set y_vbc [expr {$y_casc - 1.14}]
    via 1 2 0 $y_vbc

    # loads
    set rl_end [expr {$balun_rl_l/2 + 0.28}]
    set y_rl [expr {$y_casc + 3.78 + 1.0 + $balun_rl_l/2 + 1.45}]
    set y_vdd [expr {$y_rl + $rl_end + 3.0}]
    set y_top [expr {$y_vdd + 1.5}]
    device rln rppd -$xp $y_rl w $balun_rl_w l $balun_rl_l bar 0
    device rlp rppd $xp $y_rl w $balun_rl_w l $balun_rl_l bar 0
    foreach s {-1 1} {
        set x [expr {$s*$xp}]
        rect metal1 [expr {$x - 0.25}] [expr {$y_casc + 1.01}] [expr {$x + 0.25}] [expr {$y_casc + 4.75}]
        via 1 2 $x [expr {$y_casc + 4.5}]
        vwire metal2 $x [expr {$y_casc + 4.5}] [expr {$y_rl - $rl_end}]
        vwire metal2 $x [expr {$y_rl + $rl_end}] $y_vdd
        via 2 3 $x $y_vdd
        vwire metal1 $x [expr {$y_rl + $balun_rl_l/2 + 1.25}] $y_top
    }

    # tail
    via 2 3 -$xp 0
    via 2 3 $xp 0
    hwire metal3 0 -$xp $xp
    set y_mt [expr {-3.33 - 6.0 - $balun_mt_w/2 - 1.01}]
    mos mt sg13_hv_nmos 0 $y_mt $balun_mt_w $balun_mt_l $balun_mt_nf
    set y_drain [strap mt 0 0.5]
    set y_source [strap mt 1 -0.5]
    via 3 4 0 0
    vwire metal4 0 0 $y_drain
    via 2 4 0 $y_drain
    set x_gate [expr {$::dev(mt,x0) + $::dev(mt,pitch)/2}]
    set y_vtail -7.0
    via 2 4 $x_gate [expr {$y_mt + $::dev(mt,gate)}]
    vwire metal4 $x_gate [expr {$y_mt + $::dev(mt,gate)}] $y_vtail

    # pair bases, bias resistors and rk to ground
    set xb 10.0
    set xk [expr {$::dev(mt,right) + 2.5}]
    set y_b -6.0
    set rb_end [expr {$balun_rb_l/2 + 0.28}]
    set rk_end [expr {$balun_rk_l/2 + 0.28}]
    set y_rk [expr {$y_c - $rk_end}]
    set y_vbp [expr {$y_top + 1.5}]
    foreach s {-1 1} rb {rb1 rb2} rk {rkn rkp} {
        set x [expr {$s*$xp}]
        rect metal1 [expr {$x - 0.25}] -4.75 [expr {$x + 0.25}] -1.01
        via 1 2 $x -4.5
        vwire metal2 $x -4.5 $y_b
        via 2 3 $x $y_b
        device $rb rppd [expr {$s*$xb}] 0 w $balun_rb_w l $balun_rb_l bar 0
        via 2 3 [expr {$s*$xb}] -$rb_end
        vwire metal3 [expr {$s*$xb}] -$rb_end $y_b
        hwire metal3 $y_b $x [expr {$s*$xb}]
        via 2 4 [expr {$s*$xb}] $rb_end
        vwire metal4 [expr {$s*$xb}] $rb_end $y_vbp
        device $rk rppd [expr {$s*$xk}] $y_rk w $balun_rk_w l $balun_rk_l bar 0
        hwire metal3 $y_c $x [expr {$s*$xk}]
        via 2 3 [expr {$s*$xk}] $y_c
    }
    hwire metal4 $y_vbp -$xb $xb

    # cross-coupling capacitors from the pre-stage, bottom plates on b1 and b2
    set half_ca [expr {$balun_ca_um/2}]
    set x_ca [expr {$half_ca + 2.0}]
    set y_ca [expr {$y_mt - $balun_mt_w/2 - 1.01 - 4.0 - $half_ca - 0.6}]
    device ca cap_cmim -$x_ca $y_ca w $balun_ca_um l $balun_ca_um
    reorient ca -$x_ca $y_ca h
    device cb cap_cmim $x_ca $y_ca w $balun_ca_um l $balun_ca_um
    set x_tab [expr {$x_ca + $half_ca + 0.1}]
    foreach s {-1 1} {
        set x [expr {$s*$x_tab}]
        via 4 5 $x $y_ca
        vwire metal4 $x $y_ca $y_b
        via 3 4 $x $y_b
        hwire metal3 $y_b [expr {$s*$xb}] $x
    }

    # limiting pre-stage: Q6 (c6 to b1) left, Q5 (c5 to b2) right
    set y_p [expr {$y_ca - $half_ca - 0.6 - 3.0 - 3.78}]
    set rp_end [expr {$balun_rp_l/2 + 0.28}]
    set re_end [expr {$balun_re_l/2 + 0.28}]
    set x_rp 13.0
    set x_rv 19.5
    set x_b5 16.0
    set y_re [expr {$y_p - 9.5}]
    set y_rb5 [expr {$y_p - 10.78}]
    set y_base [expr {$y_rb5 + $rb_end}]
    set y_vbc5 [expr {$y_rb5 - $rb_end}]
    place q6 npn13G2 -$xp $y_p
    place q5 npn13G2 $xp $y_p
    device rpp rppd -$x_rp $y_p w $balun_rp_w l $balun_rp_l bar 0
    device rpn rppd $x_rp $y_p w $balun_rp_w l $balun_rp_l bar 0
    device rb6 rppd -$x_b5 $y_rb5 w $balun_rb_w l $balun_rb_l bar 0
    device rb5 rppd $x_b5 $y_rb5 w $balun_rb_w l $balun_rb_l bar 0
    device re rppd 0 $y_re w $balun_re_w l $balun_re_l bar 0
    reorient re 0 $y_re 90
    foreach s {-1 1} {
        set x [expr {$s*$xp}]

        # collector to its load and up to its coupling capacitor
        rect metal1 [expr {$x - 0.25}] [expr {$y_p + 1.01}] [expr {$x + 0.25}] [expr {$y_p + 4.75}]
        via 1 2 $x [expr {$y_p + $rp_end}]
        hwire metal2 [expr {$y_p + $rp_end}] $x [expr {$s*$x_rp}]
        via 1 5 $x [expr {$y_p + 4.5}]
        via5 $x [expr {$y_p + 4.5}]
        vwire metal6 $x [expr {$y_p + 4.5}] $y_ca 2.0

        # load supply, up to the vdd rail
        via 2 3 [expr {$s*$x_rp}] [expr {$y_p - $rp_end}]
        hwire metal3 [expr {$y_p - $rp_end}] [expr {$s*$x_rp}] [expr {$s*$x_rv}]
        via 3 4 [expr {$s*$x_rv}] [expr {$y_p - $rp_end}]
        vwire metal4 [expr {$s*$x_rv}] [expr {$y_p - $rp_end}] $y_vdd
        via 3 4 [expr {$s*$x_rv}] $y_vdd

        # base to its bias resistor
        rect metal1 [expr {$x - 0.25}] [expr {$y_base - 0.25}] [expr {$x + 0.25}] [expr {$y_p - 1.01}]
        via 1 2 $x $y_base
        hwire metal2 $y_base $x [expr {$s*($x_b5 + 0.6)}]
        via 2 3 [expr {$s*$x_b5}] $y_vbc5
    }
    hwire metal3 $y_vdd -$x_rv $x_rv
    hwire metal3 $y_vbc5 -$x_b5 $x_b5

    # pre-stage tail through re
    via 2 3 -$xp $y_p
    via 2 3 $xp $y_p
    hwire metal3 $y_p -$re_end $xp
    vwire metal3 -$re_end $y_p $y_re
    via 2 3 -$re_end $y_re

    # vb_casc from the cascode bases down the axis on Metal5
    via 2 5 0 [expr {$y_vbc + 2.0}]
    vwire metal5 0 [expr {$y_vbc + 2.0}] $y_vbc5
    via 3 5 0 $y_vbc5

    # input and decoupling capacitors
    set half_cd [expr {$balun_cd_um/2}]
    set half_cc [expr {$balun_cc_um/2}]
    set y_cd [expr {$y_vbc5 - 2.5 - $half_cd - 0.6}]
    set x_cd [expr {-$half_cd - 0.4}]
    set x_cc [expr {$half_cc + 2.0}]
    device cd cap_cmim $x_cd $y_cd w $balun_cd_um l $balun_cd_um
    device cc cap_cmim $x_cc $y_cd w $balun_cc_um l $balun_cc_um
    set x_b6 -10.0
    via 2 5 $x_b6 $y_base
    via5 $x_b6 $y_base
    vwire metal6 $x_b6 $y_base $y_cd 2.0
    set x_tab5 [expr {$x_cc + $half_cc + 0.1}]
    hwire metal2 $y_base $x_b5 $x_tab5
    via 2 4 $x_tab5 $y_base
    vwire metal4 $x_tab5 $y_base $y_cd
    via 4 5 $x_tab5 $y_cd

    # ground frame
    set x_frame [expr {$xk + 3.0}]
    set y_bottom [expr {$y_cd - $half_cd - 2.0}]
    hwire metal1 $y_top -$x_frame $x_frame $::rail_um
    hwire metal1 $y_bottom -$x_frame $x_frame $::rail_um
    foreach s {-1 1} {
        set xf [expr {$s*$x_frame}]
        vwire metal1 $xf $y_bottom $y_top $::rail_um
        hwire metal1 $y_mt [expr {$s*($::dev(mt,right) - 0.2)}] [expr {$s*($xk - 0.8)}]
        hwire metal1 [expr {$y_rk - 10.0}] [expr {$s*($xk + 0.8)}] $xf
        foreach x [list [expr {$xb + 0.81}] [expr {$x_rp + $balun_rp_w/2 + 0.56}] [expr {$x_b5 + 0.81}]] \
                y [list 0 $y_p $y_rb5] {
            via 1 2 [expr {$s*$x}] $y
            hwire metal2 $y [expr {$s*$x}] $xf
            via 1 2 $xf $y
        }
        vwire metal2 [expr {$s*$xk}] [expr {$y_rk - $rk_end}] $y_bottom
        via 1 2 [expr {$s*$xk}] $y_bottom
    }
    set x_source [strip_x mt 3]
    via 2 4 $x_source $y_source
    vwire metal4 $x_source $y_source $y_bottom
    via 1 4 $x_source $y_bottom
    set x_cdtab [expr {$x_cd + $half_cd + 0.1}]
    via 4 5 $x_cdtab $y_cd
    vwire metal4 $x_cdtab $y_cd $y_bottom
    via 1 4 $x_cdtab $y_bottom
    via 2 3 $re_end $y_re
    vwire metal2 $re_end $y_re $y_bottom
    via 1 2 $re_end $y_bottom
    set y_ring [expr {$y_re - $balun_re_w/2 - 0.56}]
    via 1 2 0 $y_ring
    vwire metal2 0 $y_ring $y_bottom
    via 1 2 0 $y_bottom

    # ports
    vwire metal2 0 $y_vbc [expr {$y_vbp + 1.5}]
    pin arm     metal6 $x_cc $y_cd
    pin outn    metal2 -$xp [expr {$y_casc + 5.0}]
    pin outp    metal2 $xp [expr {$y_casc + 5.0}]
    pin vtail   metal4 $x_gate $y_vtail
    pin vb_pair metal4 0 $y_vbp
    pin vb_casc metal2 0 [expr {$y_vbp + 1.5}]
    pin vdd     metal3 0 $y_vdd
    pin vss     metal1 0 $y_bottom
    set ::balun(y_vbc)    [expr {$y_vbp + 1.5}]
    set ::balun(y_vbp)    $y_vbp
    set ::balun(x_vbp)    $xb
    set ::balun(x_gate)   $x_gate
    set ::balun(y_vtail)  $y_vtail
    set ::balun(y_cc)     $y_cd
    set ::balun(x_cc)     $x_cc
    set ::balun(x_out)    $xp
    set ::balun(y_out)    [expr {$y_casc + 5.0}]
    set ::balun(y_vdd)    $y_vdd
    set ::balun(x_vdd)    $xp
    set ::balun(y_vss)    $y_top
    set ::balun(x_vss)    $x_frame
    set ::balun(bottom)   [expr {$y_bottom - 0.5}]
    set ::balun(top)      [expr {$y_vbp + 1.75}]
}

# ------------------------------------------------------------------------------
# MOS rows and track channels
# ------------------------------------------------------------------------------
# Every transistor is one generator device with its own guard ring, gates tied
# on both bars, and bare Metal1 strips. Strips are strapped on Metal2, the
# straps and gate bars drop on Metal4 verticals, and nets run as Metal3
# tracks along the channels between rows.
proc mos {name type x y w l nf} {
    device $name $type $x $y w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    set pitch [expr {$l + 0.38}]
    set ::dev($name,x0)    [expr {$x - $nf*$pitch/2}]
    set ::dev($name,pitch) $pitch
    set ::dev($name,nf)    $nf
    set ::dev($name,y)     $y
    set ::dev($name,gate)  [expr {$w/2 + 0.22}]
    set ::dev($name,ring)  [expr {$w/2 + 0.59}]
    set well [expr {$type eq "sg13_hv_pmos" ? 1.28 : 0.93}]
    set ::dev($name,left)  [expr {$x - $nf*$pitch/2 - $well}]
    set ::dev($name,right) [expr {$x + $nf*$pitch/2 + $well}]
}

proc strip_x {name f} {
    expr {$::dev($name,x0) + $f*$::dev($name,pitch)}
}

# Strap the even (drain) or odd (source) strips at an offset from the centre
# line and return the strap's height
proc strap {name parity offset} {
    set y [expr {$::dev($name,y) + $offset}]
    set xs {}
    for {set f $parity} {$f <= $::dev($name,nf)} {incr f 2} {
        via 1 2 [strip_x $name $f] $y
        lappend xs [strip_x $name $f]
    }
    if {[llength $xs] > 1} {
        hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    }
    return $y
}

# Drop from Metal2 (or Metal1) to a track of a net
proc drop {net x y channel {from 2}} {
    set y_track [track_y $net $channel]
    via $from 4 $x $y
    vwire metal4 $x $y $y_track
    via 3 4 $x $y_track
    lappend ::track($channel,$net) $x
}

proc track_y {net channel} {
    expr {$::channel($channel) + $::slot($channel,$net)}
}

proc gate_drop {name net channel side} {
    set x [expr {$::dev($name,x0) + $::dev($name,pitch)/2}]
    drop $net $x [expr {$::dev($name,y) + $side*$::dev($name,gate)}] $channel
}

# Ring line on the side away from the channel, so that a 0.16 um rail joins
# the rings of a row without widening them
proc ring_rail {names side} {
    set first [lindex $names 0]
    set y [expr {$::dev($first,y) + $side*$::dev($first,ring)}]
    rect metal1 $::dev($first,left) [expr {$y - 0.08}] $::dev([lindex $names end],right) [expr {$y + 0.08}]
    return $y
}

proc channel_tracks {channel} {
    foreach key [array names ::track $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $::track($key)]
        hwire metal3 [track_y $net $channel] [lindex $xs 0] [lindex $xs end]
    }
}

# ------------------------------------------------------------------------------
# Balun DAC
# ------------------------------------------------------------------------------
# Row A holds the pmos mirror (MFI, MPD, MFQ) and the bit sources MU0 to MU3,
# row B the switch units with I and Q alternating, row C the nmos input and
# tail diodes. Channels run between the rows.
proc draw_balun_dac {} {
    global dac_n_w dac_n_l dac_p_w dac_p_l dac_sw_w dac_sw_l dac_fingers
    array unset ::track
    array set nf $dac_fingers

    new_cell balun_dac
    set gap 2.2
    set pp [expr {$dac_p_l + 0.38}]
    set np [expr {$dac_n_l + 0.38}]
    set sp [expr {$dac_sw_l + 0.38}]
    set h_a [expr {$dac_p_w/2 + 1.36}]
    set h_b [expr {$dac_sw_w/2 + 1.36}]
    set h_c [expr {$dac_n_w/2 + 1.01}]

    # channel heights, tracks at 1 um pitch
    set y_a 0.0
    set ::channel(1) [expr {$y_a + $h_a + 1.0}]
    set ::channel(2) [expr {$y_a - $h_a - 9.0}]
    set y_b [expr {$::channel(2) - 1.0 - $h_b}]
    set ::channel(3) [expr {$y_b - $h_b - 13.0}]
    set y_c [expr {$::channel(3) - 1.0 - $h_c}]
    set ::channel(4) [expr {$y_c - $h_c - 2.0}]
    set k 0
    foreach net {pd vdd} { set ::slot(1,$net) [incr k] }
    set k 0
    foreach net {vtail_i vtail_q pd s0 s1 s2 s3 vdd} { set ::slot(2,$net) [incr k] }
    set k 0
    foreach net {iref pd vtail_i vtail_q d0 d0b d1 d1b d2 d2b d3 d3b} { set ::slot(3,$net) [incr k] }
    set ::slot(4,vss) 0

    # row A: mirror and bit sources
    set x 0.0
    set row_a {}
    set drains_a {}
    foreach {name n net} [list mfi $nf(mfi) vtail_i mpd $nf(mpd) pd mfq $nf(mfq) vtail_q mu0 1 s0 mu1 2 s1 mu2 4 s2 mu3 8 s3] {
        set half [expr {$n*$pp/2 + 1.28}]
        mos $name sg13_hv_pmos [expr {$x + $half}] $y_a $dac_p_w $dac_p_l $n
        set x [expr {$x + 2*$half + $gap}]
        lappend row_a $name

        set yd [strap $name 0 -0.5]
        set ys [strap $name 1 0.5]
        set x_drain [strip_x $name [expr {2*($n/2)}]]
        drop $net $x_drain $yd 2
        lappend drains_a $x_drain
        drop vdd [strip_x $name 1] $ys 1
        gate_drop $name pd 1 1
    }
    set x_a $x
    set y_rail [ring_rail $row_a -1]
    drop vdd [expr {$x_a}] $y_rail 1 1
    rect metal1 $::dev(mu3,right) [expr {$y_rail - 0.08}] [expr {$x_a + 0.25}] [expr {$y_rail + 0.08}]

    # pd diode: drain to gate
    set x_pd [expr {$::dev(mpd,left) - $gap/2}]
    vwire metal4 $x_pd [track_y pd 1] [track_y pd 2]
    via 3 4 $x_pd [track_y pd 1]
    via 3 4 $x_pd [track_y pd 2]
    lappend ::track(1,pd) $x_pd
    lappend ::track(2,pd) $x_pd

    # row B: switch units, I and Q alternating within each bit. Its drops
    # rise to the same channel as row A's drains fall, so the row is shifted
    # until no unit's drop shares an x with a drain drop of row A.
    set half [expr {$sp/2 + 1.28}]
    set pitch [expr {2*$half + $gap}]
    set units 30
    set x 0.0
    while 1 {
        set clear 1
        foreach x_drain $drains_a {
            if {$x_drain > $x + $units*$pitch} continue
            set d [expr {fmod($x_drain - $x - $half + 100*$pitch, $pitch)}]
            if {min($d, $pitch - $d) < $sp/2 + 0.75} {
                set clear 0
            }
        }
        if {$clear} break
        set x [expr {$x + 0.05}]
        if {$x > $pitch} {
            error "balun_dac: no row B offset clears the drain drops of row A"
        }
    }
    set row_b {}
    set unit 0
    for {set k 0} {$k < 4} {incr k} {
        for {set u 0} {$u < (1 << $k)} {incr u} {
            foreach side {i q} tail {vtail_i vtail_q} code [list d${k}b d$k] {
                set name ms${side}${k}_$u
                set half [expr {$sp/2 + 1.28}]
                mos $name sg13_hv_pmos [expr {$x + $half}] $y_b $dac_sw_w $dac_sw_l 1
                set x [expr {$x + 2*$half + $gap}]
                lappend row_b $name
                via 1 2 [strip_x $name 0] $y_b
                via 1 2 [strip_x $name 1] $y_b
                drop $tail [strip_x $name 0] $y_b 2
                drop s$k [strip_x $name 1] $y_b 2
                gate_drop $name $code 3 -1
            }
        }
    }
    set x_b $x
    set y_rail [ring_rail $row_b 1]
    set x_tie [expr {$::dev([lindex $row_b 0],left) - 1.0}]
    rect metal1 $x_tie [expr {$y_rail - 0.08}] $::dev([lindex $row_b 0],left) [expr {$y_rail + 0.08}]
    drop vdd $x_tie $y_rail 2 1

    # vdd between channels 1 and 2, left of row A
    set x_vdd [expr {$::dev(mfi,left) - 1.5}]
    vwire metal4 $x_vdd [track_y vdd 1] [track_y vdd 2]
    via 3 4 $x_vdd [track_y vdd 1]
    via 3 4 $x_vdd [track_y vdd 2]
    lappend ::track(1,vdd) $x_vdd
    lappend ::track(2,vdd) $x_vdd

    # row C: input diode, mirror leg and tail diodes
    set x 0.0
    set row_c {}
    foreach {name n drain gate} [list mdi $nf(mdi) vtail_i vtail_i mr $nf(mr) iref iref mm $nf(mm) pd iref mdq $nf(mdq) vtail_q vtail_q] {
        set half [expr {$n*$np/2 + 0.93}]
        mos $name sg13_hv_nmos [expr {$x + $half}] $y_c $dac_n_w $dac_n_l $n
        set x [expr {$x + 2*$half + $gap}]
        lappend row_c $name
        set yd [strap $name 0 0.5]
        set ys [strap $name 1 -0.5]
        drop $drain [strip_x $name [expr {2*($n/2)}]] $yd 3
        drop vss [strip_x $name 1] $ys 4
        gate_drop $name $gate 3 1
    }
    set y_rail [ring_rail $row_c -1]
    set x_tie [expr {$::dev(mdi,left) - 1.0}]
    rect metal1 $x_tie [expr {$y_rail - 0.08}] $::dev(mdi,left) [expr {$y_rail + 0.08}]
    drop vss $x_tie $y_rail 4 1

    # channel 2 to channel 3, right of row B
    set x_link [expr {max($x_b, $x) + 1.0}]
    foreach net {vtail_i vtail_q pd} {
        vwire metal4 $x_link [track_y $net 2] [track_y $net 3]
        via 3 4 $x_link [track_y $net 2]
        via 3 4 $x_link [track_y $net 3]
        lappend ::track(2,$net) $x_link
        lappend ::track(3,$net) $x_link
        set x_link [expr {$x_link + 1.2}]
    }

    # code and reference tracks reach the left edge
    set x_edge [expr {$::dev(mfi,left) - 3.0}]
    foreach net {iref d0 d0b d1 d1b d2 d2b d3 d3b vtail_i vtail_q} {
        lappend ::track(3,$net) $x_edge
    }
    lappend ::track(3,vtail_i) $x_link
    lappend ::track(3,vtail_q) $x_link
    lappend ::track(4,vss) $x_edge
    lappend ::track(1,vdd) $x_edge
    foreach c {1 2 3 4} { channel_tracks $c }

    # ports
    foreach net {iref d0 d1 d2 d3 d0b d1b d2b d3b vtail_i vtail_q} {
        pin $net metal3 $x_edge [track_y $net 3]
    }
    pin vdd metal3 $x_edge [track_y vdd 1]
    pin vss metal3 $x_edge [track_y vss 4]

    foreach net {iref d0 d1 d2 d3 d0b d1b d2b d3b vtail_i vtail_q} {
        set ::dac(y_$net) [track_y $net 3]
    }
    set ::dac(y_vdd)  [track_y vdd 1]
    set ::dac(y_vss)  [track_y vss 4]
    set ::dac(x_edge) $x_edge
    set ::dac(bottom) [expr {$::channel(4) - 0.25}]
    set ::dac(width)  $x_link
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
draw_quad
draw_bank bank_a $bank_a_w
draw_bank bank_b $bank_b_w
draw_quadgen
draw_balun_dac
draw_lo_balun

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# The I half lies left of the core's axis and the Q half is its mirror image,
# so the baluns, their tails and the balun-to-quad routes match by
# construction. The DAC sits above the quads and feeds the tails down the
# axis. Supplies run on two spines each side, vdd on Metal5 and vss on
# TopMetal1.
proc draw_core {} {
    global core_x_half core_gap core_axis_lane core_spine_offset

    new_cell lo_core
    set xh $core_x_half
    set gap $core_gap

    # rows
    set y_qg 0.0
    set y_bl [expr {$::qg(top) + $gap - $::balun(bottom)}]
    set y_qd [expr {$y_bl + $::balun(top) + $gap - $::quad(bottom)}]
    set y_dac [expr {$y_qd + $::quad(top) + $gap - $::dac(bottom)}]
    set x_dac [expr {-$::dac(width)/2}]
    place xqg  quadgen 0 $y_qg
    place xbi  lo_balun -$xh $y_bl 0h
    place xbq  lo_balun $xh $y_bl
    place xqi  quad -$xh $y_qd
    place xqq  quad $xh $y_qd 0h
    place xdac balun_dac $x_dac $y_dac

    # arm nets from the network to the balun inputs on TopMetal1
    set y_arm_via [expr {$::qg(top) + 2.5}]
    set y_cc [expr {$y_bl + $::balun(y_cc)}]
    foreach net {arm_i arm_q} x [list $::qg(x_arm_i) $::qg(x_arm_q)] s {-1 1} {
        set x_cc [expr {$s*($xh + $::balun(x_cc))}]
        vwire metal4 $x $::qg(y_arm) $y_arm_via
        via 4 5 $x $y_arm_via
        via5 $x $y_arm_via
        hwire metal6 $y_arm_via $x $x_cc 2.0
        vwire metal6 $x_cc $y_arm_via $y_cc 2.0
        pin $net metal6 [expr {($x + $x_cc)/2}] $y_arm_via
    }

    # balun outputs to the quad LO capacitors, straight up
    set y_out [expr {$y_bl + $::balun(y_out)}]
    set y_lo  [expr {$y_qd + $::quad(y_lo)}]
    foreach s {-1 1} half {i q} {
        foreach side {p n} sign {1 -1} {
            set x [expr {$s*($xh + $sign*$::balun(x_out))}]
            via 2 5 $x $y_out
            via5 $x $y_out
            vwire metal6 $x $y_out $y_lo 2.0
            pin lo${side}_$half metal6 $x [expr {$y_out + 3.0}]
        }
    }

    # tail gates from the DAC down the axis
    set y_gate [expr {$y_bl + $::balun(y_vtail)}]
    set y_jog  [expr {$y_bl + $::balun(top) + $gap/2}]
    foreach net {vtail_i vtail_q} s {-1 1} {
        set x_gate [expr {$s*($xh + $::balun(x_gate))}]
        set x_axis [expr {$s*$core_axis_lane}]
        set y_track [expr {$y_dac + $::dac(y_$net)}]
        via 3 4 $x_axis $y_track
        vwire metal4 $x_axis $y_track $y_jog
        hwire metal4 $y_jog $x_axis $x_gate
        vwire metal4 $x_gate $y_jog $y_gate
        pin $net metal3 [expr {$x_dac + $::dac(x_edge)}] $y_track
    }

    # bias rails joined across the axis
    set y_vbp [expr {$y_bl + $::balun(y_vbp)}]
    foreach s {-1 1} {
        via 3 4 [expr {$s*($xh - $::balun(x_vbp))}] $y_vbp
    }
    hwire metal3 $y_vbp [expr {-($xh - $::balun(x_vbp))}] [expr {$xh - $::balun(x_vbp)}]
    pin vb_pair metal3 0 $y_vbp
    set y_vbc [expr {$y_bl + $::balun(y_vbc)}]
    hwire metal2 $y_vbc -$xh $xh
    pin vb_casc metal2 0 $y_vbc
    set y_vblo [expr {$y_qd + $::quad(y_vblo)}]
    foreach s {-1 1} {
        via 3 4 [expr {$s*($xh - $::quad(x_vblo))}] $y_vblo
    }
    hwire metal3 $y_vblo [expr {-($xh - $::quad(x_vblo))}] [expr {$xh - $::quad(x_vblo)}]
    pin vb_lo metal3 0 $y_vblo

    # supply spines
    set x_vdd [expr {$::qg(x_bank) + $core_spine_offset}]
    set x_vss [expr {$x_vdd + 4.0}]
    set y_low [expr {$y_qg + $::qg(y_vdd)}]
    set y_high [expr {$y_dac + $::dac(y_vdd)}]
    foreach s {-1 1} {
        set xd [expr {$s*$x_vdd}]
        set xs [expr {$s*$x_vss}]
        vwire metal5 $xd $y_low $y_high 2.0
        vwire metal6 $xs [expr {$y_qg + min($::qg(y_vss_a), $::qg(y_vss_b)) - 0.5}] [expr {$y_dac + $::dac(y_vss)}] 2.0

        # quadgen
        hwire metal3 $y_low [expr {$s*$::qg(x_vdd)}] $xd
        via 2 3 [expr {$s*$::qg(x_vdd)}] $y_low
        via 3 5 $xd $y_low
        set y [expr {$y_qg + ($s < 0 ? $::qg(y_vss_a) : $::qg(y_vss_b))}]
        via 1 5 $xs $y
        via5 $xs $y

        # balun and quad
        foreach y0 [list $y_bl $y_qd] cell {balun quad} {
            upvar 0 ::$cell geometry
            set y [expr {$y0 + $geometry(y_vdd)}]
            hwire metal3 $y [expr {$s*($xh - $geometry(x_vdd))}] $xd
            via 3 5 $xd $y
            set y [expr {$y0 + $geometry(y_vss)}]
            hwire metal1 $y [expr {$s*($xh - $geometry(x_vss))}] $xs
            via 1 5 $xs $y
            via5 $xs $y
        }
    }

    # DAC on the left ends of its rails
    set x_edge [expr {$x_dac + $::dac(x_edge)}]
    set y [expr {$y_dac + $::dac(y_vdd)}]
    via 3 5 $x_edge $y
    hwire metal5 $y $x_edge -$x_vdd 2.0
    set y [expr {$y_dac + $::dac(y_vss)}]
    via 3 5 $x_edge $y
    via5 $x_edge $y
    hwire metal6 $y $x_edge -$x_vss 2.0

    # ports
    pin lo_in metal6 $::qg(x_lo_in) $y_qg
    pin mid_q metal6 $::qg(x_mid_q) [expr {$y_qg + $::qg(y_mid_q)}]
    for {set k 0} {$k < 4} {incr k} {
        lassign $::bank(bank_a,c$k) x y
        pin va$k metal2 [expr {-$::qg(x_bank) - $x}] [expr {$y_qg + $y}]
        lassign $::bank(bank_b,c$k) x y
        pin vab$k metal2 [expr {$::qg(x_bank) + $x}] [expr {$y_qg + $y}]
        pin g$k  metal3 $x_edge [expr {$y_dac + $::dac(y_d$k)}]
        pin g${k}b metal3 $x_edge [expr {$y_dac + $::dac(y_d${k}b)}]
    }
    pin iref_dac metal3 $x_edge [expr {$y_dac + $::dac(y_iref)}]
    foreach s {-1 1} half {i q} {
        set x [expr {$s*($xh - $::quad(x_em))}]
        pin emp_$half metal3 $x [expr {$y_qd + $::quad(y_emp)}]
        pin emn_$half metal3 $x [expr {$y_qd + $::quad(y_emn)}]
        set x [expr {$s*($xh + $::quad(x_out))}]
        pin ifp_$half metal3 $x [expr {$y_qd + $::quad(y_outp)}]
        set x [expr {$s*($xh - $::quad(x_out))}]
        pin ifn_$half metal3 $x [expr {$y_qd + $::quad(y_outn)}]
    }
    pin vdd metal5 -$x_vdd $y_low
    pin vss metal6 -$x_vss [expr {$y_qg + $::qg(y_vss_a)}]
}

draw_core
write_cell lo_core
