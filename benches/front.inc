* ------------------------------------------------------------------------------
* front.inc  LO path, RF stage and quads with IF-amplifier input loads
* ------------------------------------------------------------------------------
* Each quad output sees the 4 kohm input resistor of its IF amplifier into a
* virtual ground, which sits at the amplifier's input common mode through the
* 8 kohm feedback pair and is held at AC ground by cvg.
.include spice/rx_front.spice
.include benches/stimulus.inc

xdut vdd 0 lo_in rf_in ibias
+    va0 va1 va2 va3 vab0 vab1 vab2 vab3
+    g0 g1 g2 g3 g0b g1b g2b g3b
+    ifp_i ifn_i ifp_q ifn_q
+    vb_rf vb_lo vb_casc vb_pair vcm_if vtail_i vtail_q iif_i iif_q rx_core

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

* ------------------------------------------------------------------------------
* Trim level-shifter outputs
* ------------------------------------------------------------------------------
* The code pins sit at vdd or ground behind the output resistance of the level
* shifter's output inverter, taken from its operating point with 1 uA drawn:
* hv PMOS when high, hv NMOS when low. The table is at 27 C, tc1 carries it to
* the run's temperature (within 1.5 % at -20 and 85 C), and the corner is told
* apart by its supply.
*
*   corner    vdd    high     low
*   slow      2.7    7.03k    3.65k
*   typical   3.0    5.17k    3.18k
*   fast      3.3    3.95k    2.80k
.param r_high  = {vdd < 2.85 ? 7.03k : vdd > 3.15 ? 3.95k : 5.17k}
.param r_low   = {vdd < 2.85 ? 3.65k : vdd > 3.15 ? 2.80k : 3.18k}
.param tc_high = 2.2e-3
.param tc_low  = 3.7e-3

* varactor bank A and its complement for bank B
vva0  va0s  0  {var0*vdd}
vva1  va1s  0  {var1*vdd}
vva2  va2s  0  {var2*vdd}
vva3  va3s  0  {var3*vdd}
vvab0 vab0s 0  {(1-var0)*vdd}
vvab1 vab1s 0  {(1-var1)*vdd}
vvab2 vab2s 0  {(1-var2)*vdd}
vvab3 vab3s 0  {(1-var3)*vdd}
rva0  va0s  va0   {var0 ? r_high : r_low}   tc1 = {var0 ? tc_high : tc_low}
rva1  va1s  va1   {var1 ? r_high : r_low}   tc1 = {var1 ? tc_high : tc_low}
rva2  va2s  va2   {var2 ? r_high : r_low}   tc1 = {var2 ? tc_high : tc_low}
rva3  va3s  va3   {var3 ? r_high : r_low}   tc1 = {var3 ? tc_high : tc_low}
rvab0 vab0s vab0  {var0 ? r_low : r_high}   tc1 = {var0 ? tc_low : tc_high}
rvab1 vab1s vab1  {var1 ? r_low : r_high}   tc1 = {var1 ? tc_low : tc_high}
rvab2 vab2s vab2  {var2 ? r_low : r_high}   tc1 = {var2 ? tc_low : tc_high}
rvab3 vab3s vab3  {var3 ? r_low : r_high}   tc1 = {var3 ? tc_low : tc_high}

* balun DAC gates and their complements
vg0   g0s   0  {bal0*vdd}
vg1   g1s   0  {bal1*vdd}
vg2   g2s   0  {bal2*vdd}
vg3   g3s   0  {bal3*vdd}
vg0b  g0bs  0  {(1-bal0)*vdd}
vg1b  g1bs  0  {(1-bal1)*vdd}
vg2b  g2bs  0  {(1-bal2)*vdd}
vg3b  g3bs  0  {(1-bal3)*vdd}
rg0   g0s   g0    {bal0 ? r_high : r_low}   tc1 = {bal0 ? tc_high : tc_low}
rg1   g1s   g1    {bal1 ? r_high : r_low}   tc1 = {bal1 ? tc_high : tc_low}
rg2   g2s   g2    {bal2 ? r_high : r_low}   tc1 = {bal2 ? tc_high : tc_low}
rg3   g3s   g3    {bal3 ? r_high : r_low}   tc1 = {bal3 ? tc_high : tc_low}
rg0b  g0bs  g0b   {bal0 ? r_low : r_high}   tc1 = {bal0 ? tc_low : tc_high}
rg1b  g1bs  g1b   {bal1 ? r_low : r_high}   tc1 = {bal1 ? tc_low : tc_high}
rg2b  g2bs  g2b   {bal2 ? r_low : r_high}   tc1 = {bal2 ? tc_low : tc_high}
rg3b  g3bs  g3b   {bal3 ? r_low : r_high}   tc1 = {bal3 ? tc_low : tc_high}

.save v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(rf_in)
