Iroise-Quad trim-span bench: quad outputs at the code-grid edges and mid code
* ------------------------------------------------------------------------------
* trim_span.sp  Phase and amplitude trim reach from mid code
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
.include benches/front.inc

* Trapezoidal integration, because Gear moved the 5.2 GHz phase error by
* 0.12 deg when the step was halved. KLU needs gmin stepping in steps of 3:
* with the default 10 it lost the operating point at ff, 2.7 V and 85 C.
.options method=trap klu gminfactor=3

.control
set wr_singlescale
set wr_vecnames

* One IF period from 15 ns, maximum step at 42 points a LO period at 2.4 GHz
* and 77 at 5.2 GHz. At 58 points, halving the step moved the 5.2 GHz phase
* at varactor code 15 by 0.12 deg.
set t_open = 15n
set t_stop = 65n

foreach f_lo 2.4e9 5.2e9
  alterparam f_lo = $f_lo
  if $f_lo < 3e9
    set t_max = 10p
  else
    set t_max = 2.5p
  end
  foreach code 8 15 0
    alterparam var_code = $code
    alterparam bal_code = 8
    reset
    tran 20p $t_stop $t_open $t_max
    let vi = v(ifp_i) - v(ifn_i)
    let vq = v(ifp_q) - v(ifn_q)
    let vr = v(rf_in)
    linearize vi vq vr
    wrdata rec_{$f_lo}_var_{$code}.txt vi vq vr
  end
  foreach code 15 0
    alterparam var_code = 8
    alterparam bal_code = $code
    reset
    tran 20p $t_stop $t_open $t_max
    let vi = v(ifp_i) - v(ifn_i)
    let vq = v(ifp_q) - v(ifn_q)
    let vr = v(rf_in)
    linearize vi vq vr
    wrdata rec_{$f_lo}_bal_{$code}.txt vi vq vr
  end
end
.endc
.end
