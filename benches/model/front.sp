Iroise-Quad model run: front through the RF stage at the mid code
* ------------------------------------------------------------------------------
* front.sp  IF records at the quad outputs for the model's I/Q offset
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.
* rec_2g4.txt and rec_5g2.txt hold the differential I and Q quad outputs and
* the RF pin, one IF period each.

.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/front.inc

* Trapezoidal integration, because Gear moved the 5.2 GHz phase error by
* 0.12 deg when the step was halved. KLU with gmin stepping in steps of 3, as
* in the whole-macro benches.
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
let vi = v(ifp_i) - v(ifn_i)
let vq = v(ifp_q) - v(ifn_q)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_2g4.txt vi vq vr

* 5.2 GHz band
alterparam f_lo = 5.2e9
reset
tran 20p $t_stop $t_open 3.333p
let vi = v(ifp_i) - v(ifn_i)
let vq = v(ifp_q) - v(ifn_q)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_5g2.txt vi vq vr
.endc
.end
