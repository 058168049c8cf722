Iroise-Quad model run: LO at the quads over the code grid and LO power
* ------------------------------------------------------------------------------
* lo_grid.sp  LO-only front runs for the model fit
* ------------------------------------------------------------------------------
* Every drawn cell is simulated from its extraction.
* The RF source is silenced, so the quads switch on their DC emitter currents
* from the micromixer. Each "lo" line holds the complex LO fundamentals,
* differential, at the I and Q quad bases.

.param lo_dbm    = 0
.param rf_dbm    = -200
.param f_lo      = 2.4e9
.param band      = 0
.param var_code  = 8
.param bal_code  = 8
.param tsel_code = 0
.include benches/supplies.inc
.include benches/front.inc

* KLU with gmin stepping in steps of 3, as in the whole-macro benches
.options method=trap klu gminfactor=3
.save v(xdut.xlo.lop_i) v(xdut.xlo.lon_i) v(xdut.xlo.lop_q) v(xdut.xlo.lon_q)

.control
* 5 ns window after 3 ns: 12 LO periods at 2.4 GHz, 26 at 5.2 GHz, 80
* points a LO period at most. At typical, halving that step moved the phase
* error by 0.07 deg at most, and a window 5 ns later by 0.01 deg.
set t_open = 3n
set t_stop = 8n

foreach f_lo 2.4e9 5.2e9
  alterparam f_lo = $f_lo
  if $f_lo < 3e9
    set t_max = 5p
  else
    set t_max = 2.5p
  end

  * code grid at LO 0 dBm
  foreach var 0 8 15
    foreach bal 0 8 15
      alterparam var_code = $var
      alterparam bal_code = $bal
      alterparam lo_dbm = 0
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
      echo "lo $f_lo $var $bal 0 $&ir $&ii $&qr $&qi"
      destroy all
    end
  end

  * mid code at -3 and +3 dBm
  foreach power -3 3
    alterparam var_code = 8
    alterparam bal_code = 8
    alterparam lo_dbm = $power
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
    echo "lo $f_lo 8 8 $power $&ir $&ii $&qr $&qi"
    destroy all
  end
end
.endc
.end
