Iroise-Quad compression bench: whole macro at 2.4 GHz, -40 and -20 dBm
* ------------------------------------------------------------------------------
* compression.sp  Gain change from small signal to -20 dBm
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.

.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/macro.inc

* Trapezoidal integration, because Gear moved the 5.2 GHz phase error by
* 0.12 deg when the step was halved. KLU needs gmin stepping in steps of 3:
* with the default 10 it lost the operating point at ff, 2.7 V and 85 C.
.options method=trap klu gminfactor=3

.control
set wr_singlescale
set wr_vecnames

* one IF period from 15 ns, as in the chip bench
set t_open = 15n
set t_stop = 65n

foreach level -40 -20
  alterparam rf_dbm = $level
  reset
  tran 20p $t_stop $t_open 10p
  let vi = v(if_ip) - v(if_in)
  let vq = v(if_qp) - v(if_qn)
  let vr = v(rf_in)
  linearize vi vq vr
  wrdata rec_{$level}.txt vi vq vr
end
.endc
.end
