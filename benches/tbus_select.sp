Iroise-Quad test-bus select bench: each rail onto a precharged tester cable
* ------------------------------------------------------------------------------
* tbus_select.sp  Vce and rail upset when a rail meets a 50 pF cable
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.

* The select bits step at 0.5 ns while the pin's 50 pF sits at 0 V or vdd.
* LO and RF are off, so the quads are at their idle bias.
.param lo_dbm    = -300
.param rf_dbm    = -300
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 1
.param tbus_frac = 0
.include benches/supplies.inc
.include benches/macro.inc
.ic v(tbus) = {tbus_frac*vdd}

* KLU needs gmin stepping in steps of 3: with the default 10 it lost the
* operating point at ff, 2.7 V and 85 C.
.options klu gminfactor=3

* bias rails and every npn13G2 collector and emitter
.include build/probes/macro.save
.save v(xdut.vb_rf) v(xdut.vb_lo) v(xdut.vb_casc) v(xdut.vb_pair) v(xdut.vcm_if)
+     v(xdut.vtail_i) v(xdut.vtail_q)

.control
set filetype = ascii
foreach level 0 1
  foreach code 1 2 3 4 5 6 7
    alterparam tbus_frac = $level
    alterparam tsel_code = $code
    reset
    tran 1n 2u 0 10n
    write tbus_{$level}_{$code}.raw
  end
end
.endc
.end
