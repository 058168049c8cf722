Iroise-Quad trim bench: whole macro at the model's trim codes
* ------------------------------------------------------------------------------
* trim.sp  Whole-macro image rejection and gain at the chosen codes
* ------------------------------------------------------------------------------
* tools/trim.py sets the four code lines to the codes that the model's trim
* search picks at this corner. Every drawn cell is simulated from its
* extraction.

.param var_2g4   = 8
.param bal_2g4   = 8
.param var_5g2   = 8
.param bal_5g2   = 8

.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = {band > 0.5 ? var_5g2 : var_2g4}
.param bal_code  = {band > 0.5 ? bal_5g2 : bal_2g4}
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

* one IF period from 15 ns, maximum step at 42 points a LO period at 2.4 GHz
* and 58 at 5.2 GHz
set t_open = 15n
set t_stop = 65n

* 2.4 GHz band
tran 20p $t_stop $t_open 10p
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_2g4.txt vi vq vr

* 5.2 GHz band, Q amplifier crossed
alterparam f_lo = 5.2e9
alterparam band = 1
reset
tran 20p $t_stop $t_open 3.333p
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_5g2.txt vi vq vr
.endc
.end
