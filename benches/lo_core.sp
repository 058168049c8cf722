Iroise-Quad LO-core bench: quadrature of the drawn core at the mid code
* ------------------------------------------------------------------------------
* lo_core.sp  Drawn LO core, quadrature at the quad LO inputs
* ------------------------------------------------------------------------------
* lo_core is simulated from its extraction.

.param lo_dbm = 0
.param freq   = 2.4e9

vdd vdd 0 {vdd}

* KLU with gmin stepping in steps of 3, as in the macro benches
.options klu gminfactor=3

* ------------------------------------------------------------------------------
* LO source and inductors
* ------------------------------------------------------------------------------
vlo  src   0     dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, lo_dbm/10))} {freq})
rsrc src   blk   50
cblk blk   lo_in 100p
xl1  lo_in arm_i ind_l1
xl2  lo_in mid_q ind_l2

* ------------------------------------------------------------------------------
* Codes at mid code 8
* ------------------------------------------------------------------------------
* Code pins are held at their levels through 2 kohm, in place of the level
* shifters, which are not part of the core.
vhi hi 0 {vdd}
rva0  va0  0  2k
rva1  va1  0  2k
rva2  va2  0  2k
rva3  va3  hi 2k
rvab0 vab0 hi 2k
rvab1 vab1 hi 2k
rvab2 vab2 hi 2k
rvab3 vab3 0  2k
rg0   g0   0  2k
rg1   g1   0  2k
rg2   g2   0  2k
rg3   g3   hi 2k
rg0b  g0b  hi 2k
rg1b  g1b  hi 2k
rg2b  g2b  hi 2k
rg3b  g3b  0  2k

* ------------------------------------------------------------------------------
* Bias rails
* ------------------------------------------------------------------------------
* Stand-ins for the bias cell, from a replica Vbe at 0.4 mA.
ivbe  0 vbe 0.4m
xqvbe vbe vbe 0 0 npn13G2 Nx=1
bpair vb_pair 0 v = v(vbe) + 0.5 + 0.8*(vdd - 2.7)
bcasc vb_casc 0 v = v(vbe) + 1.58 + 0.9*(vdd - 2.7)
blo   vb_lo   0 v = 2*v(vbe) + 0.6 + 0.5*(vdd - 2.7)
biref 0 iref i = 100u*(temper + 273.15)/300.15

* ------------------------------------------------------------------------------
* Core, quad emitters and IF loads
* ------------------------------------------------------------------------------
xdut lo_in arm_i mid_q va0 va1 va2 va3 vab0 vab1 vab2 vab3
+    g0 g1 g2 g3 g0b g1b g2b g3b iref vb_pair vb_casc vb_lo
+    emp_i emn_i emp_q emn_q ifp_i ifn_i ifp_q ifn_q
+    vtail_i vtail_q vdd 0 lo_core

iepi emp_i 0 0.4m
ieni emn_i 0 0.4m
iepq emp_q 0 0.4m
ienq emn_q 0 0.4m

* The IF amplifier inputs, 4 kohm into a virtual ground held at 1.35 V.
vcm   vcm_if 0 1.35
rinpi ifp_i vgi 4k
rinni ifn_i vgi 4k
rfbi  vgi   vcm_if 4k
cvgi  vgi   0 1n
rinpq ifp_q vgq 4k
rinnq ifn_q vgq 4k
rfbq  vgq   vcm_if 4k
cvgq  vgq   0 1n
cqi1  ifp_i 0 0.3p
cqi2  ifn_i 0 0.3p
cqq1  ifp_q 0 0.3p
cqq2  ifn_q 0 0.3p

.control
* ------------------------------------------------------------------------------
* One run per band
* ------------------------------------------------------------------------------
* Each run settles for 3 ns and then spans exactly 12 (2.4 GHz) or 26
* (5.2 GHz) LO periods.
foreach fr 2.4e9 5.2e9
  set band = _5g2
  if $fr = 2.4e9
    set band = _2g4
  end
  alterparam freq = $fr
  reset
  save arm_i xdut.arm_q xdut.lop_i xdut.lon_i xdut.lop_q xdut.lon_q
  tran 1p 8n 3n 2p
  linearize
  let fr = $fr
  let cw = cos(2*pi*fr*time)
  let sw = sin(2*pi*fr*time)
  let vlo_i = v(xdut.lop_i) - v(xdut.lon_i)
  let vlo_q = v(xdut.lop_q) - v(xdut.lon_q)
  let zi = mean(vlo_i*cw) - j(mean(vlo_i*sw))
  let zq = mean(vlo_q*cw) - j(mean(vlo_q*sw))
  let za = mean(v(arm_i)*cw) - j(mean(v(arm_i)*sw))
  let zb = mean(v(xdut.arm_q)*cw) - j(mean(v(xdut.arm_q)*sw))
  let err = abs(ph(zi/zq))*180/pi - 90
  let err_arm = abs(ph(za/zb))*180/pi - 90
  let ph_i = ph(zi/za)*180/pi
  let ph_q = ph(zq/zb)*180/pi
  let amp_i = 2*mag(zi)*1000
  let amp_q = 2*mag(zq)*1000
  echo "quad_err{$band}_deg = $&err"
  echo "arm_quad_err{$band}_deg = $&err_arm"
  echo "balun_phase_i{$band}_deg = $&ph_i"
  echo "balun_phase_q{$band}_deg = $&ph_q"
  echo "lo_amp_i{$band}_mv = $&amp_i"
  echo "lo_amp_q{$band}_mv = $&amp_q"
  destroy all
end
.endc

.end
