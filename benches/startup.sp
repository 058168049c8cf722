Iroise-Quad startup bench: supply ramp and bias-current order, LO off
* ------------------------------------------------------------------------------
* startup.sp  Power-up settling and Vce with ibias early, late and gone
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.

* Three runs: ibias present as vdd ramps (settling time), ibias arriving 4 us
* after vdd, and ibias removed 2 us before vdd falls. The LO and RF are off.
.param lo_dbm    = -300
.param rf_dbm    = -300
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0

* supply and bias timing
.param vdd_init = 0
.param t_vup    = 0.1u
.param t_vdn    = 100u
.param vdd_last = 1
.param ib_init  = 1
.param t_iup    = 0.1u
.param t_idn    = 100u
.param ib_last  = 1
vdd     vdd     0  pwl(0 {vdd*vdd_init} {t_vup} {vdd*vdd_init} {t_vup+1u} {vdd}
+                      {t_vdn} {vdd} {t_vdn+1u} {vdd*vdd_last})
vdig    vdd_dig 0  {vdd_dig}
vibctl  ibctl   0  pwl(0 {ib_init} {t_iup} {ib_init} {t_iup+0.1u} 1
+                      {t_idn} 1 {t_idn+0.1u} {ib_last})
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15) * v(ibctl)

.include benches/macro.inc

* KLU needs gmin stepping in steps of 3: with the default 10 it lost the
* operating point of the powered start at ff, 2.7 V and 85 C.
.options klu gminfactor=3
* Current tolerance 10 pA: with the LO off and the default 1 pA, Newton took
* 20 to 34 iterations a time point on the extracted cells and the fast run
* outgrew its time limit. Against 1 pA, the largest Vce moved by at most
* 0.01 mV and the settling time by at most 0.004 us, at the three corners and
* the four crossings (failure note "Startup bench past its time limit on the
* drawn cells").
.options abstol=1e-11

* bias rails and every npn13G2 collector and emitter
.include build/probes/macro.save
.save v(xdut.vb_rf) v(xdut.vb_lo) v(xdut.vb_casc) v(xdut.vb_pair) v(xdut.vcm_if)
+     v(xdut.vtail_i) v(xdut.vtail_q) v(vdd)

.control
set filetype = ascii

* ibias present as vdd ramps
tran 2n 15u 0 5n
write startup_ramp.raw

* ibias 4 us after vdd
alterparam ib_init = 0
alterparam t_iup = 5u
reset
tran 2n 8u 0 5n
write startup_late.raw

* ibias gone 2 us before vdd falls
alterparam vdd_init = 1
alterparam ib_init = 1
alterparam t_iup = 0.1u
alterparam t_idn = 2u
alterparam ib_last = 0
alterparam t_vdn = 4u
alterparam vdd_last = 0
reset
tran 2n 6u 0 5n
write startup_early.raw
.endc
.end
