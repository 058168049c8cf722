* ------------------------------------------------------------------------------
* macro.inc  Whole-macro fixture with IF and test-bus loads
* ------------------------------------------------------------------------------
.include spice/iroise_quad.spice
.include benches/stimulus.inc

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

* saved nodes: outputs, supply and every npn13G2 collector and emitter
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_in) i(vdd) v(tbus)
.include build/probes/macro.save
