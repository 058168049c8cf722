* ------------------------------------------------------------------------------
* stimulus.inc  LO, RF and control bits at the pins
* ------------------------------------------------------------------------------
* The deck sets lo_dbm, rf_dbm, f_lo, band, var_code, bal_code and tsel_code.
* Sources are open-circuit amplitudes behind 50 ohm, so 0 dBm is 0.632 V.

.param f_if   = 20e6
.param lo_amp = {2*sqrt(0.1*10**(lo_dbm/10))}
.param rf_amp = {2*sqrt(0.1*10**(rf_dbm/10))}
.param edge   = 100p
.param t_bits = 0.5n

* LO and RF through 50 ohm and DC blocks
vlo     lo_src  0  dc 0 sin(0 {lo_amp} {f_lo})
rlo     lo_src  lo_blk 50
clo     lo_blk  lo_in  100p
vrf     rf_src  0  dc 0 sin(0 {rf_amp} {f_lo + f_if})
rrf     rf_src  rf_blk 50
crf     rf_blk  rf_in  100p

* control bits at vdd_dig through 200 ohm with 100 ps edges
.param var3 = {floor(var_code/8)}
.param var2 = {floor(var_code/4) - 2*floor(var_code/8)}
.param var1 = {floor(var_code/2) - 2*floor(var_code/4)}
.param var0 = {var_code - 2*floor(var_code/2)}
.param bal3 = {floor(bal_code/8)}
.param bal2 = {floor(bal_code/4) - 2*floor(bal_code/8)}
.param bal1 = {floor(bal_code/2) - 2*floor(bal_code/4)}
.param bal0 = {bal_code - 2*floor(bal_code/2)}
.param tsl2 = {floor(tsel_code/4)}
.param tsl1 = {floor(tsel_code/2) - 2*floor(tsel_code/4)}
.param tsl0 = {tsel_code - 2*floor(tsel_code/2)}
vv0 var0s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {var0*vdd_dig})
vv1 var1s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {var1*vdd_dig})
vv2 var2s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {var2*vdd_dig})
vv3 var3s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {var3*vdd_dig})
vb0 bal0s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {bal0*vdd_dig})
vb1 bal1s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {bal1*vdd_dig})
vb2 bal2s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {bal2*vdd_dig})
vb3 bal3s  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {bal3*vdd_dig})
vbd bands  0 pwl(0 0 {t_bits} 0 {t_bits+edge} {band*vdd_dig})
vt0 tsel0s 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {tsl0*vdd_dig})
vt1 tsel1s 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {tsl1*vdd_dig})
vt2 tsel2s 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {tsl2*vdd_dig})
rv0 var0s  var0  200
rv1 var1s  var1  200
rv2 var2s  var2  200
rv3 var3s  var3  200
rb0 bal0s  bal0  200
rb1 bal1s  bal1  200
rb2 bal2s  bal2  200
rb3 bal3s  bal3  200
rbd bands  band  200
rt0 tsel0s tsel0 200
rt1 tsel1s tsel1 200
rt2 tsel2s tsel2 200
