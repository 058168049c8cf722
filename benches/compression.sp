Iroise-Quad compression bench: whole macro at 2.4 GHz, -40 and -20 dBm
* ------------------------------------------------------------------------------
* compression.sp  Gain change from small signal to -20 dBm
* ------------------------------------------------------------------------------
.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/macro.inc

.control
set wr_singlescale
set wr_vecnames

foreach level -40 -20
  alterparam rf_dbm = $level
  reset
  tran 20p 70n 20n 10p
  let vi = v(if_ip) - v(if_in)
  let vq = v(if_qp) - v(if_qn)
  let vr = v(rf_in)
  linearize vi vq vr
  wrdata rec_{$level}.txt vi vq vr
end
.endc
.end
