Iroise-Quad mismatch bench: LO path, RF stage and quads, one sample a run
* ------------------------------------------------------------------------------
* mismatch.sp  Untrimmed image rejection at the quad outputs
* ------------------------------------------------------------------------------
* lo_core is simulated from its extraction, the other cells from schematics.

.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/front.inc

* Trapezoidal integration, because at 80 points a LO period Gear still moved
* the 5.2 GHz phase error by 0.12 deg when the step was halved.
.options method=trap

.control
set wr_singlescale
set wr_vecnames

* one IF period from 15 ns, maximum step at 80 points a LO period
set t_open = 15n
set t_stop = 65n

* 2.4 GHz band
tran 20p $t_stop $t_open 5p
let vi = v(ifp_i) - v(ifn_i)
let vq = v(ifp_q) - v(ifn_q)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_2g4.txt vi vq vr

* 5.2 GHz band
alterparam f_lo = 5.2e9
reset
tran 20p $t_stop $t_open 2.5p
let vi = v(ifp_i) - v(ifn_i)
let vq = v(ifp_q) - v(ifn_q)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_5g2.txt vi vq vr
.endc
.end
