Iroise-Quad trim-step bench: quad outputs at every code of one DAC
* ------------------------------------------------------------------------------
* trim_steps.sp  IF records over one trim DAC, other at mid
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.
* dac selects the swept DAC (0 varactor, 1 balun current), and the other DAC
* stays at the mid code. The records match those of the mismatch bench.

.param lo_dbm    = 0
.param rf_dbm    = -40
.param f_lo      = 2.4e9
.param band      = 0
.param dac       = 0
.param step_code = 8
.param var_code  = {dac == 0 ? step_code : 8}
.param bal_code  = {dac == 1 ? step_code : 8}
.param tsel_code = 0
.include benches/supplies.inc
.include benches/front.inc

* Trapezoidal integration and steps as in the mismatch bench
.options method=trap klu

.control
set wr_singlescale
set wr_vecnames

* one IF period from 15 ns
set t_open = 15n
set t_stop = 65n

foreach f_lo 2.4e9 5.2e9
  alterparam f_lo = $f_lo
  if $f_lo < 3e9
    set band = _2g4
    set t_max = 10p
  else
    set band = _5g2
    set t_max = 3.333p
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam step_code = $code
    reset
    tran 20p $t_stop $t_open $t_max
    let vi = v(ifp_i) - v(ifn_i)
    let vq = v(ifp_q) - v(ifn_q)
    let vr = v(rf_in)
    linearize vi vq vr
    wrdata rec{$band}_{$code}.txt vi vq vr
    destroy all
  end
end
.endc
.end
