* ------------------------------------------------------------------------------
* stimulus.inc  LO and RF at the pins, code bits
* ------------------------------------------------------------------------------
* The deck sets lo_dbm, rf_dbm, f_lo, band, var_code, bal_code and tsel_code.
* Sources are open-circuit amplitudes behind 50 ohm, so 0 dBm is 0.632 V.

.param f_if   = 20e6
.param lo_amp = {2*sqrt(0.1*10**(lo_dbm/10))}
.param rf_amp = {2*sqrt(0.1*10**(rf_dbm/10))}

* LO and RF through 50 ohm and DC blocks
vlo     lo_src  0  dc 0 sin(0 {lo_amp} {f_lo})
rlo     lo_src  lo_blk 50
clo     lo_blk  lo_in  100p
vrf     rf_src  0  dc 0 sin(0 {rf_amp} {f_lo + f_if})
rrf     rf_src  rf_blk 50
crf     rf_blk  rf_in  100p

* code bits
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
