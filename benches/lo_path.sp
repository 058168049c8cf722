Iroise-Quad LO-path bench: network, baluns and quads
* ------------------------------------------------------------------------------
* lo_path.sp  LO path from the LO pin to the quads
* ------------------------------------------------------------------------------
* Places quadgen, balun_dac, lo_balun and quad from their schematics, with
* their wire-load estimates, not the drawn lo_core.

.param lo_dbm = 0
.param freq   = 2.4e9
.param code_a = 8
.param code_b = 8

.param va0 = {vdd*(floor(code_a/1)-2*floor(code_a/2))}
.param va1 = {vdd*(floor(code_a/2)-2*floor(code_a/4))}
.param va2 = {vdd*(floor(code_a/4)-2*floor(code_a/8))}
.param va3 = {vdd*(floor(code_a/8)-2*floor(code_a/16))}
.param vd0 = {vdd*(floor(code_b/1)-2*floor(code_b/2))}
.param vd1 = {vdd*(floor(code_b/2)-2*floor(code_b/4))}
.param vd2 = {vdd*(floor(code_b/4)-2*floor(code_b/8))}
.param vd3 = {vdd*(floor(code_b/8)-2*floor(code_b/16))}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* LO source, inductors and network
* ------------------------------------------------------------------------------
* The sense sources split the arm currents out of the network. The pad and
* inductor routes at lo_in and mid_q sit outside them.
vlo   src   0     dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, lo_dbm/10))} {freq})
rsrc  src   blk   50
cblk  blk   lo_in 100p
xwlo  lo_in 0     cparasitic c=30f
xl1   lo_in l1b   ind_l1
vsl1  l1b   arm_i 0
vsc1  lo_in lo_c  0
xl2   lo_in l2b   ind_l2
xwmid l2b   0     cparasitic c=10f
vsl2  l2b   mid_q 0

vca0 ca0 0 {va0}
vca1 ca1 0 {va1}
vca2 ca2 0 {va2}
vca3 ca3 0 {va3}
vcb0 cb0 0 {vdd-va0}
vcb1 cb1 0 {vdd-va1}
vcb2 cb2 0 {vdd-va2}
vcb3 cb3 0 {vdd-va3}
xqg lo_c arm_i mid_q arm_q ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vdd 0 quadgen

* ------------------------------------------------------------------------------
* Bias rails
* ------------------------------------------------------------------------------
* Ideal stand-ins for the bias cell, from a replica Vbe at 0.4 mA. At fast the
* bias cell's vb_pair sits 0.19 V below this one, so the balun pair's Vce reads
* about 0.19 V low here against the chip bench.
ivbe  0 vbe 0.4m
xqvbe vbe vbe 0 0 npn13G2 Nx=1
bpair vb_pair 0 v = v(vbe) + 0.5 + 0.8*(vdd - 2.7)
bcasc vb_casc 0 v = v(vbe) + 1.58 + 0.9*(vdd - 2.7)
blo   vb_lo   0 v = 2*v(vbe) + 0.6 + 0.5*(vdd - 2.7)
biref 0 iref i = 100u*(temper + 273.15)/300.15

* ------------------------------------------------------------------------------
* Balun DAC, baluns and quads
* ------------------------------------------------------------------------------
vd0  d0  0 {vd0}
vd1  d1  0 {vd1}
vd2  d2  0 {vd2}
vd3  d3  0 {vd3}
vd0b d0b 0 {vdd-vd0}
vd1b d1b 0 {vdd-vd1}
vd2b d2b 0 {vdd-vd2}
vd3b d3b 0 {vdd-vd3}
xdac iref d0 d1 d2 d3 d0b d1b d2b d3b vtail_i vtail_q vdd 0 balun_dac

vsbi arm_i bin_i 0
vsbq arm_q bin_q 0
xbi bin_i lop_i lon_i vtail_i vb_pair vb_casc vdd 0 lo_balun
xbq bin_q lop_q lon_q vtail_q vb_pair vb_casc vdd 0 lo_balun

xqi lop_i lon_i emp_i emn_i outp_i outn_i vb_lo vdd 0 quad
xqq lop_q lon_q emp_q emn_q outp_q outn_q vb_lo vdd 0 quad
iepi emp_i 0 0.4m
ieni emn_i 0 0.4m
iepq emp_q 0 0.4m
ienq emn_q 0 0.4m

.control
* ------------------------------------------------------------------------------
* DC headroom
* ------------------------------------------------------------------------------
op
let vce = vector(20)
let vce[0]  = v(xbi.c1) - v(xbi.tail)
let vce[1]  = v(xbi.c2) - v(xbi.tail)
let vce[2]  = v(lon_i) - v(xbi.c1)
let vce[3]  = v(lop_i) - v(xbi.c2)
let vce[4]  = v(xbq.c1) - v(xbq.tail)
let vce[5]  = v(xbq.c2) - v(xbq.tail)
let vce[6]  = v(lon_q) - v(xbq.c1)
let vce[7]  = v(lop_q) - v(xbq.c2)
let vce[8]  = v(outp_i) - v(emp_i)
let vce[9]  = v(outn_i) - v(emp_i)
let vce[10] = v(outp_i) - v(emn_i)
let vce[11] = v(outn_i) - v(emn_i)
let vce[12] = v(outp_q) - v(emp_q)
let vce[13] = v(outn_q) - v(emp_q)
let vce[14] = v(outp_q) - v(emn_q)
let vce[15] = v(outn_q) - v(emn_q)
let vce[16] = v(xbi.c5) - v(xbi.tail_pre)
let vce[17] = v(xbi.c6) - v(xbi.tail_pre)
let vce[18] = v(xbq.c5) - v(xbq.tail_pre)
let vce[19] = v(xbq.c6) - v(xbq.tail_pre)
let vce_pre = v(xbi.c5) - v(xbi.tail_pre)
let vce_pair = v(xbi.c1) - v(xbi.tail)
let vce_casc = v(lon_i) - v(xbi.c1)
let vce_quad = v(outp_i) - v(emp_i)
let vce_max = maximum(vce)
let vce_min = minimum(vce)
let itail_i = v(vtail_i)
echo "vce_balun_pre_v = $&vce_pre"
echo "vce_balun_pair_v = $&vce_pair"
echo "vce_balun_casc_v = $&vce_casc"
echo "vce_quad_v = $&vce_quad"
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
let idd = -i(vdd)*1000
echo "idd_lo_path_ma = $&idd"

* ------------------------------------------------------------------------------
* Transient cases per band
* ------------------------------------------------------------------------------
* Cases 0 to 4: mid code, varactor code 15 and 1, balun code 15 and 1. Each run
* settles for 3 ns and then spans exactly 12 (2.4 GHz) or 26 (5.2 GHz) periods.
foreach fr 2.4e9 5.2e9
  set band = _5g2
  if $fr = 2.4e9
    set band = _2g4
  end
  foreach case 0 1 2 3 4
    set ca = 8
    set cb = 8
    if $case = 1
      set ca = 15
    end
    if $case = 2
      set ca = 1
    end
    if $case = 3
      set cb = 15
    end
    if $case = 4
      set cb = 1
    end
    alterparam freq = $fr
    alterparam code_a = $ca
    alterparam code_b = $cb
    reset
    save src blk arm_i arm_q lop_i lon_i lop_q lon_q vsl1#branch vsc1#branch vsl2#branch vsbi#branch vsbq#branch
    save xbi.c1 xbi.c2 xbi.tail xbi.c5 xbi.c6 xbi.tail_pre xbq.c1 xbq.c2 xbq.tail xbq.c5 xbq.c6 xbq.tail_pre
    save outp_i outn_i emp_i emn_i outp_q outn_q emp_q emn_q
    tran 1p 8n 3n 2p
    linearize
    let fr = $fr
    let cw = cos(2*pi*fr*time)
    let sw = sin(2*pi*fr*time)
    let vlo_i = v(lop_i) - v(lon_i)
    let vlo_q = v(lop_q) - v(lon_q)
    let iarm_i = i(vsl1) + i(vsc1)
    let iarm_q = i(vsl2)
    let zai = mean(v(arm_i)*cw) - j(mean(v(arm_i)*sw))
    let zaq = mean(v(arm_q)*cw) - j(mean(v(arm_q)*sw))
    let zbi = mean(vlo_i*cw) - j(mean(vlo_i*sw))
    let zbq = mean(vlo_q*cw) - j(mean(vlo_q*sw))
    let zii = mean(iarm_i*cw) - j(mean(iarm_i*sw))
    let ziq = mean(iarm_q*cw) - j(mean(iarm_q*sw))
    let zbin = mean(i(vsbi)*cw) - j(mean(i(vsbi)*sw))
    let zsrc = mean(v(src)*cw) - j(mean(v(src)*sw))
    let zblk = mean(v(blk)*cw) - j(mean(v(blk)*sw))
    let ph_arm = abs(ph(zai/zaq))*180/pi
    let ph_lo = abs(ph(zbi/zbq))*180/pi
    let amp_i = 2*mag(zbi)*1000
    let amp_q = 2*mag(zbq)*1000
    let ratio_db = 20*log10(mag(zbi)/mag(zbq))
    if $case = 0
      set ph_lo_mid = "$&ph_lo"
      set ratio_mid = "$&ratio_db"
      let err_lo = ph_lo - 90
      let err_arm = ph_arm - 90
      let r_i = real(zai/zii)
      let r_q = real(zaq/ziq)
      let rin_b = 1/real(zbin/zai)
      let pk_i = (maximum(vlo_i) - minimum(vlo_i))*500
      let pk_q = (maximum(vlo_q) - minimum(vlo_q))*500
      let arm_mv_i = 2*mag(zai)*1000
      let arm_mv_q = 2*mag(zaq)*1000
      echo "quad_err{$band}_deg = $&err_lo"
      echo "arm_quad_err{$band}_deg = $&err_arm"
      echo "amp_ratio{$band}_db = $&ratio_db"
      echo "arm_r_i{$band}_ohm = $&r_i"
      echo "arm_r_q{$band}_ohm = $&r_q"
      echo "balun_rin{$band}_ohm = $&rin_b"
      let zin = 50*zblk/(zsrc - zblk)
      let zin_r = real(zin)
      let zin_x = imag(zin)
      echo "lo_in_r{$band}_ohm = $&zin_r"
      echo "lo_in_x{$band}_ohm = $&zin_x"
      echo "arm_amp_i{$band}_mv = $&arm_mv_i"
      echo "arm_amp_q{$band}_mv = $&arm_mv_q"
      echo "lo_amp_i{$band}_mv = $&amp_i"
      echo "lo_amp_q{$band}_mv = $&amp_q"
      echo "lo_peak_i{$band}_mv = $&pk_i"
      echo "lo_peak_q{$band}_mv = $&pk_q"

      * Largest Vce of any npn13G2 in the baluns and quads over the record
      let pk = vector(20)
      let pk[0] = maximum(v(xbi.c5) - v(xbi.tail_pre))
      let pk[1] = maximum(v(xbi.c6) - v(xbi.tail_pre))
      let pk[2] = maximum(v(xbi.c1) - v(xbi.tail))
      let pk[3] = maximum(v(xbi.c2) - v(xbi.tail))
      let pk[4] = maximum(v(lon_i) - v(xbi.c1))
      let pk[5] = maximum(v(lop_i) - v(xbi.c2))
      let pk[6] = maximum(v(xbq.c5) - v(xbq.tail_pre))
      let pk[7] = maximum(v(xbq.c6) - v(xbq.tail_pre))
      let pk[8] = maximum(v(xbq.c1) - v(xbq.tail))
      let pk[9] = maximum(v(xbq.c2) - v(xbq.tail))
      let pk[10] = maximum(v(lon_q) - v(xbq.c1))
      let pk[11] = maximum(v(lop_q) - v(xbq.c2))
      let pk[12] = maximum(v(outp_i) - v(emp_i))
      let pk[13] = maximum(v(outn_i) - v(emp_i))
      let pk[14] = maximum(v(outp_i) - v(emn_i))
      let pk[15] = maximum(v(outn_i) - v(emn_i))
      let pk[16] = maximum(v(outp_q) - v(emp_q))
      let pk[17] = maximum(v(outn_q) - v(emp_q))
      let pk[18] = maximum(v(outp_q) - v(emn_q))
      let pk[19] = maximum(v(outn_q) - v(emn_q))
      let vce_pk = maximum(pk)
      echo "vce_peak{$band}_v = $&vce_pk"
    end
    if $case = 1
      let trim = ph_lo - $ph_lo_mid
      echo "trim_up{$band}_deg = $&trim"
    end
    if $case = 2
      let trim = ph_lo - $ph_lo_mid
      echo "trim_dn{$band}_deg = $&trim"
    end
    if $case = 3
      let span = ratio_db - $ratio_mid
      echo "balun_up{$band}_db = $&span"
      echo "lo_amp_i_up{$band}_mv = $&amp_i"
      echo "lo_amp_q_up{$band}_mv = $&amp_q"
    end
    if $case = 4
      let span = ratio_db - $ratio_mid
      echo "balun_dn{$band}_db = $&span"
      echo "lo_amp_i_dn{$band}_mv = $&amp_i"
      echo "lo_amp_q_dn{$band}_mv = $&amp_q"
    end
    destroy all
  end
end
.endc

.end
