* ------------------------------------------------------------------------------
* iroise_quad.spice  Analog top level of the down-converter macro
* ------------------------------------------------------------------------------
* The twelve control bits arrive at vdd_dig levels from the test controller.
* Varactor and balun codes are those of the selected band.

.include rx_front.spice

.subckt iroise_quad vdd vss vdd_dig lo_in rf_in ibias
+ if_ip if_in if_qp if_qn tbus
+ var0 var1 var2 var3 bal0 bal1 bal2 bal3 band tsel0 tsel1 tsel2

* LO path, RF stage and bias
xfe   vdd vss vdd_dig lo_in rf_in ibias
+     var0 var1 var2 var3 bal0 bal1 bal2 bal3
+     ifp_i ifn_i ifp_q ifn_q
+     vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q iif_i iif_q rx_front

* band and test-bus level shifters
xlsbd band  swq  swqb vdd_dig vdd vss level_shifter
xlst0 tsel0 s0   s0b  vdd_dig vdd vss level_shifter
xlst1 tsel1 s1   s1b  vdd_dig vdd vss level_shifter
xlst2 tsel2 s2   s2b  vdd_dig vdd vss level_shifter

* IF amplifiers, I held straight, Q crossed in the 5.2 GHz band
xifi  ifp_i ifn_i if_ip if_in if_ip if_in vss  vdd  iif_i vcm_if vdd vss if_amp
xifq  ifp_q ifn_q if_qp if_qn if_qp if_qn swq  swqb iif_q vcm_if vdd vss if_amp

* test bus
xtb   s0 s1 s2 s0b s1b s2b vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q
+     tbus vdd vss test_bus

.ends iroise_quad
