Iroise-Quad LO-path bench: network, baluns and quads
* ------------------------------------------------------------------------------
* lo_path.sp  LO path from the LO pin to the quads
* ------------------------------------------------------------------------------
* lo_core is simulated from its extraction and probed on its labelled nets.
* The sense sources sit outside the core, so the balun input current is not
* read.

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
* The sense sources split the arm currents at the core's pins: the L1 and
* L2 currents and everything that enters the core at lo_in.
vlo   src   0     dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, lo_dbm/10))} {freq})
rsrc  src   blk   50
cblk  blk   lo_in 100p
xl1   lo_in l1b   ind_l1
vsl1  l1b   arm_i 0
vsc1  lo_in lo_c  0
xl2   lo_in l2b   ind_l2
vsl2  l2b   mid_q 0

* Code pins are held at their levels through 2 kohm, in place of the level
* shifters, which are not part of the core.
vca0  ca0 0 {va0}
vca1  ca1 0 {va1}
vca2  ca2 0 {va2}
vca3  ca3 0 {va3}
vcb0  cb0 0 {vdd-va0}
vcb1  cb1 0 {vdd-va1}
vcb2  cb2 0 {vdd-va2}
vcb3  cb3 0 {vdd-va3}
rca0  ca0 va0  2k
rca1  ca1 va1  2k
rca2  ca2 va2  2k
rca3  ca3 va3  2k
rcb0  cb0 vab0 2k
rcb1  cb1 vab1 2k
rcb2  cb2 vab2 2k
rcb3  cb3 vab3 2k
vd0   d0  0 {vd0}
vd1   d1  0 {vd1}
vd2   d2  0 {vd2}
vd3   d3  0 {vd3}
vd0b  d0b 0 {vdd-vd0}
vd1b  d1b 0 {vdd-vd1}
vd2b  d2b 0 {vdd-vd2}
vd3b  d3b 0 {vdd-vd3}
rd0   d0  g0  2k
rd1   d1  g1  2k
rd2   d2  g2  2k
rd3   d3  g3  2k
rd0b  d0b g0b 2k
rd1b  d1b g1b 2k
rd2b  d2b g2b 2k
rd3b  d3b g3b 2k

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
* Core, quad emitters and IF loads
* ------------------------------------------------------------------------------
xdut lo_c arm_i mid_q va0 va1 va2 va3 vab0 vab1 vab2 vab3
+    g0 g1 g2 g3 g0b g1b g2b g3b iref vb_pair vb_casc vb_lo
+    emp_i emn_i emp_q emn_q outp_i outn_i outp_q outn_q
+    vtail_i vtail_q vdd 0 lo_core

iepi emp_i 0 0.4m
ieni emn_i 0 0.4m
iepq emp_q 0 0.4m
ienq emn_q 0 0.4m

* The IF amplifier inputs, 4 kohm into a virtual ground held at 1.35 V.
vcm   vcm_if 0 1.35
rinpi outp_i vgi 4k
rinni outn_i vgi 4k
rfbi  vgi    vcm_if 4k
cvgi  vgi    0 1n
rinpq outp_q vgq 4k
rinnq outn_q vgq 4k
rfbq  vgq    vcm_if 4k
cvgq  vgq    0 1n
cqi1  outp_i 0 0.3p
cqi2  outn_i 0 0.3p
cqq1  outp_q 0 0.3p
cqq2  outn_q 0 0.3p

.control
* ------------------------------------------------------------------------------
* DC headroom
* ------------------------------------------------------------------------------
op
let vce = vector(20)
let vce[0]  = v(xdut.xbi_c1) - v(xdut.xbi_tail)
let vce[1]  = v(xdut.xbi_c2) - v(xdut.xbi_tail)
let vce[2]  = v(xdut.lon_i) - v(xdut.xbi_c1)
let vce[3]  = v(xdut.lop_i) - v(xdut.xbi_c2)
let vce[4]  = v(xdut.xbq_c1) - v(xdut.xbq_tail)
let vce[5]  = v(xdut.xbq_c2) - v(xdut.xbq_tail)
let vce[6]  = v(xdut.lon_q) - v(xdut.xbq_c1)
let vce[7]  = v(xdut.lop_q) - v(xdut.xbq_c2)
let vce[8]  = v(outp_i) - v(emp_i)
let vce[9]  = v(outn_i) - v(emp_i)
let vce[10] = v(outp_i) - v(emn_i)
let vce[11] = v(outn_i) - v(emn_i)
let vce[12] = v(outp_q) - v(emp_q)
let vce[13] = v(outn_q) - v(emp_q)
let vce[14] = v(outp_q) - v(emn_q)
let vce[15] = v(outn_q) - v(emn_q)
let vce[16] = v(xdut.xbi_c5) - v(xdut.xbi_tail_pre)
let vce[17] = v(xdut.xbi_c6) - v(xdut.xbi_tail_pre)
let vce[18] = v(xdut.xbq_c5) - v(xdut.xbq_tail_pre)
let vce[19] = v(xdut.xbq_c6) - v(xdut.xbq_tail_pre)
let vce_pre = v(xdut.xbi_c5) - v(xdut.xbi_tail_pre)
let vce_pair = v(xdut.xbi_c1) - v(xdut.xbi_tail)
let vce_casc = v(xdut.lon_i) - v(xdut.xbi_c1)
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
    save src blk arm_i xdut.arm_q xdut.lop_i xdut.lon_i xdut.lop_q xdut.lon_q vsl1#branch vsc1#branch vsl2#branch
    save xdut.xbi_c1 xdut.xbi_c2 xdut.xbi_tail xdut.xbi_c5 xdut.xbi_c6 xdut.xbi_tail_pre xdut.xbq_c1 xdut.xbq_c2 xdut.xbq_tail xdut.xbq_c5 xdut.xbq_c6 xdut.xbq_tail_pre
    save outp_i outn_i emp_i emn_i outp_q outn_q emp_q emn_q
    tran 1p 8n 3n 2p
    linearize
    let fr = $fr
    let cw = cos(2*pi*fr*time)
    let sw = sin(2*pi*fr*time)
    let vlo_i = v(xdut.lop_i) - v(xdut.lon_i)
    let vlo_q = v(xdut.lop_q) - v(xdut.lon_q)
    let iarm_i = i(vsl1) + i(vsc1)
    let iarm_q = i(vsl2)
    let zai = mean(v(arm_i)*cw) - j(mean(v(arm_i)*sw))
    let zaq = mean(v(xdut.arm_q)*cw) - j(mean(v(xdut.arm_q)*sw))
    let zbi = mean(vlo_i*cw) - j(mean(vlo_i*sw))
    let zbq = mean(vlo_q*cw) - j(mean(vlo_q*sw))
    let zii = mean(iarm_i*cw) - j(mean(iarm_i*sw))
    let ziq = mean(iarm_q*cw) - j(mean(iarm_q*sw))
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
      let pk_i = (maximum(vlo_i) - minimum(vlo_i))*500
      let pk_q = (maximum(vlo_q) - minimum(vlo_q))*500
      let arm_mv_i = 2*mag(zai)*1000
      let arm_mv_q = 2*mag(zaq)*1000
      echo "quad_err{$band}_deg = $&err_lo"
      echo "arm_quad_err{$band}_deg = $&err_arm"
      echo "amp_ratio{$band}_db = $&ratio_db"
      echo "arm_r_i{$band}_ohm = $&r_i"
      echo "arm_r_q{$band}_ohm = $&r_q"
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
      let pk[0] = maximum(v(xdut.xbi_c5) - v(xdut.xbi_tail_pre))
      let pk[1] = maximum(v(xdut.xbi_c6) - v(xdut.xbi_tail_pre))
      let pk[2] = maximum(v(xdut.xbi_c1) - v(xdut.xbi_tail))
      let pk[3] = maximum(v(xdut.xbi_c2) - v(xdut.xbi_tail))
      let pk[4] = maximum(v(xdut.lon_i) - v(xdut.xbi_c1))
      let pk[5] = maximum(v(xdut.lop_i) - v(xdut.xbi_c2))
      let pk[6] = maximum(v(xdut.xbq_c5) - v(xdut.xbq_tail_pre))
      let pk[7] = maximum(v(xdut.xbq_c6) - v(xdut.xbq_tail_pre))
      let pk[8] = maximum(v(xdut.xbq_c1) - v(xdut.xbq_tail))
      let pk[9] = maximum(v(xdut.xbq_c2) - v(xdut.xbq_tail))
      let pk[10] = maximum(v(xdut.lon_q) - v(xdut.xbq_c1))
      let pk[11] = maximum(v(xdut.lop_q) - v(xdut.xbq_c2))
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
