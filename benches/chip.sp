Iroise-Quad chip bench: whole macro, one transient per band
* ------------------------------------------------------------------------------
* chip.sp  Whole-macro conversion gain, image rejection and current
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

* supply and every npn13G2 collector and emitter
.save i(vdd)
.include build/probes/macro.save

.control
set wr_singlescale
set wr_vecnames
set filetype = ascii

* One IF period from 15 ns, maximum step at 42 points a LO period at 2.4 GHz
* and 58 at 5.2 GHz. A window opened at 10 ns still read the 2.4 GHz image
* rejection 0.2 dB high.
set t_open = 15n
set t_stop = 65n

* 2.4 GHz band
tran 20p $t_stop $t_open 10p
write chip_2g4.raw
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vr = v(rf_in)
let idd = -i(vdd)
linearize vi vq vr idd
wrdata rec_2g4.txt vi vq vr
let idd_ma = mean(idd)*1e3
echo "idd_ma = $&idd_ma"

* 5.2 GHz band, Q amplifier crossed
alterparam f_lo = 5.2e9
alterparam band = 1
reset
tran 20p $t_stop $t_open 3.333p
write chip_5g2.raw
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
let vr = v(rf_in)
linearize vi vq vr
wrdata rec_5g2.txt vi vq vr
.endc
.end
