* ------------------------------------------------------------------------------
* front.inc  LO path, RF stage and quads with IF-amplifier input loads
* ------------------------------------------------------------------------------
* Each quad output sees the 4 kohm input resistor of its IF amplifier into a
* virtual ground, which sits at the amplifier's input common mode through the
* 8 kohm feedback pair and is held at AC ground by cvg.
.include spice/rx_front.spice
.include benches/stimulus.inc

xdut vdd 0 vdd_dig lo_in rf_in ibias
+    var0 var1 var2 var3 bal0 bal1 bal2 bal3
+    ifp_i ifn_i ifp_q ifn_q
+    vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q iif_i iif_q rx_front

* IF amplifier inputs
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

* IF amplifier bias legs
riifi iif_i 0 10k
riifq iif_q 0 10k

.save v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(rf_in) i(vdd)
