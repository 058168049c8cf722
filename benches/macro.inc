* ------------------------------------------------------------------------------
* macro.inc  Whole-macro fixture with IF and test-bus loads
* ------------------------------------------------------------------------------
.include spice/iroise_quad.spice
.include benches/stimulus.inc

* ------------------------------------------------------------------------------
* Control bits
* ------------------------------------------------------------------------------
* Trim codes and band are DC levels, so the operating point already holds the
* level shifters, varactor nodes and balun tails at their codes. The varactor
* nodes charge through 21 kohm and would otherwise still move in the window.
* The test-bus select bits step at t_bits, which tbus_select needs.
.param edge   = 100p
.param t_bits = 0.5n

* trim codes and band at vdd_dig through 200 ohm
vv0 var0s  0  {var0*vdd_dig}
vv1 var1s  0  {var1*vdd_dig}
vv2 var2s  0  {var2*vdd_dig}
vv3 var3s  0  {var3*vdd_dig}
vb0 bal0s  0  {bal0*vdd_dig}
vb1 bal1s  0  {bal1*vdd_dig}
vb2 bal2s  0  {bal2*vdd_dig}
vb3 bal3s  0  {bal3*vdd_dig}
vbd bands  0  {band*vdd_dig}
rv0 var0s  var0  200
rv1 var1s  var1  200
rv2 var2s  var2  200
rv3 var3s  var3  200
rb0 bal0s  bal0  200
rb1 bal1s  bal1  200
rb2 bal2s  bal2  200
rb3 bal3s  bal3  200
rbd bands  band  200

* test-bus select with 100 ps edges
vt0 tsel0s 0  pwl(0 0 {t_bits} 0 {t_bits+edge} {tsl0*vdd_dig})
vt1 tsel1s 0  pwl(0 0 {t_bits} 0 {t_bits+edge} {tsl1*vdd_dig})
vt2 tsel2s 0  pwl(0 0 {t_bits} 0 {t_bits+edge} {tsl2*vdd_dig})
rt0 tsel0s tsel0 200
rt1 tsel1s tsel1 200
rt2 tsel2s tsel2 200

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* IF loads
rli     if_ip if_in 2k
cli1    if_ip 0 1p
cli2    if_in 0 1p
rlq     if_qp if_qn 2k
clq1    if_qp 0 1p
clq2    if_qn 0 1p

* macro and tester load on the test bus
xdut vdd 0 vdd_dig lo_in rf_in ibias if_ip if_in if_qp if_qn tbus
+    var0 var1 var2 var3 bal0 bal1 bal2 bal3 band tsel0 tsel1 tsel2 iroise_quad
ctbus tbus 0 50p

* outputs
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_in)
