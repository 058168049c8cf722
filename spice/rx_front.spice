* ------------------------------------------------------------------------------
* rx_front.spice  LO path, RF stage, bias and trim level shifters
* ------------------------------------------------------------------------------
* Everything ahead of the IF amplifiers. The block benches instantiate rx_core
* and drive its code pins themselves, so rx_front holds only the level
* shifters around it. Keep both levels in this file, because the Vce probe
* list is built from the files that the Makefile names.

.include lo_core.spice

* ------------------------------------------------------------------------------
* rx_core  Front without the trim level shifters
* ------------------------------------------------------------------------------
.subckt rx_core vdd vss lo_in rf_in ibias
+ va0 va1 va2 va3 vab0 vab1 vab2 vab3
+ g0 g1 g2 g3 g0b g1b g2b g3b
+ ifp_i ifn_i ifp_q ifn_q
+ vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q iif_i iif_q

* LO inductors
xl1   lo_in arm_i ind_l1
xl2   lo_in mid_q ind_l2

* bias distribution
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd vss bias

* LO core
xlo   lo_in arm_i mid_q
+     va0 va1 va2 va3 vab0 vab1 vab2 vab3
+     g0 g1 g2 g3 g0b g1b g2b g3b
+     idac vb_pair vb_casc vb_lo
+     emp_i emn_i emp_q emn_q ifp_i ifn_i ifp_q ifn_q
+     vtail_i vtail_q vdd vss lo_core

* RF stage
xmm   rf_in emp_i emn_i emp_q emn_q vb_rf vdd vss micromixer

.ends rx_core

* ------------------------------------------------------------------------------
* rx_front  Front with its trim level shifters
* ------------------------------------------------------------------------------
.subckt rx_front vdd vss vdd_dig lo_in rf_in ibias
+ var0 var1 var2 var3 bal0 bal1 bal2 bal3
+ ifp_i ifn_i ifp_q ifn_q
+ vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q iif_i iif_q

* trim level shifters
xlsv0 var0 va0 vab0 vdd_dig vdd vss level_shifter
xlsv1 var1 va1 vab1 vdd_dig vdd vss level_shifter
xlsv2 var2 va2 vab2 vdd_dig vdd vss level_shifter
xlsv3 var3 va3 vab3 vdd_dig vdd vss level_shifter
xlsb0 bal0 g0  g0b  vdd_dig vdd vss level_shifter
xlsb1 bal1 g1  g1b  vdd_dig vdd vss level_shifter
xlsb2 bal2 g2  g2b  vdd_dig vdd vss level_shifter
xlsb3 bal3 g3  g3b  vdd_dig vdd vss level_shifter

* front
xcore vdd vss lo_in rf_in ibias
+     va0 va1 va2 va3 vab0 vab1 vab2 vab3
+     g0 g1 g2 g3 g0b g1b g2b g3b
+     ifp_i ifn_i ifp_q ifn_q
+     vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q iif_i iif_q rx_core

.ends rx_front
