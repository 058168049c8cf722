Iroise-Quad code-sweep bench: LO at the quads over every code of both DACs
* ------------------------------------------------------------------------------
* code_sweep.sp  LO-only front runs over all 16 codes
* ------------------------------------------------------------------------------
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.
* The RF source is silenced, so the quads switch on their DC emitter currents
* from the micromixer. Each DAC is swept with the other at the mid code, and
* each point is the complex LO fundamental, differential, at the I and Q quad
* bases.

.param lo_dbm    = 0
.param rf_dbm    = -200
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/front.inc

.options method=trap
.save v(xdut.xlo.lop_i) v(xdut.xlo.lon_i) v(xdut.xlo.lop_q) v(xdut.xlo.lon_q)

.control
* 5 ns window after 3 ns and 80 points a LO period, as in the model's code
* grid runs
set t_open = 3n
set t_stop = 8n

foreach f_lo 2.4e9 5.2e9
  alterparam f_lo = $f_lo
  if $f_lo < 3e9
    set band = _2g4
    set t_max = 5p
  else
    set band = _5g2
    set t_max = 2.5p
  end
  foreach dac 0 1
    if $dac = 0
      set dac_name = var
    else
      set dac_name = bal
    end
    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $dac = 0
        alterparam var_code = $code
        alterparam bal_code = 8
      else
        alterparam var_code = 8
        alterparam bal_code = $code
      end
      reset
      tran 1p $t_stop $t_open $t_max
      linearize
      let w  = 2*pi*$f_lo*time
      let vi = v(xdut.xlo.lop_i) - v(xdut.xlo.lon_i)
      let vq = v(xdut.xlo.lop_q) - v(xdut.xlo.lon_q)
      let ir = 2*mean(vi*cos(w))
      let ii = -2*mean(vi*sin(w))
      let qr = 2*mean(vq*cos(w))
      let qi = -2*mean(vq*sin(w))
      echo "$band $dac_name $code $f_lo $&ir $&ii $&qr $&qi" >> lo_points.txt
      destroy all
    end
  end
end
.endc
.end
