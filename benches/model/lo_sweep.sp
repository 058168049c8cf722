Iroise-Quad model run: LO at the quads across each band at the mid code
* ------------------------------------------------------------------------------
* lo_sweep.sp  LO-only front runs against LO frequency
* ------------------------------------------------------------------------------
* Every drawn cell is simulated from its extraction.
* As lo_grid.sp, at the mid code and LO 0 dBm. Each "sweep" line holds the
* LO frequency, the band and the complex LO fundamentals at the I and Q quads.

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
* whole LO periods in about 5 ns after 3 ns, 80 points a period at most
foreach f_lo 2.10e9 2.15e9 2.20e9 2.25e9 2.30e9 2.35e9 2.40e9 2.45e9 2.50e9 2.55e9 2.60e9 2.65e9 2.70e9 4.80e9 4.85e9 4.90e9 4.95e9 5.00e9 5.05e9 5.10e9 5.15e9 5.20e9 5.25e9 5.30e9 5.35e9 5.40e9 5.45e9 5.50e9 5.55e9 5.60e9
  alterparam f_lo = $f_lo
  let band_index = 0
  if $f_lo > 3.5e9
    let band_index = 1
  end
  let periods = floor(5e-9*$f_lo + 0.5)
  let t_stop = 3e-9 + periods/$f_lo
  let t_max = 1/(80*$f_lo)
  reset
  tran 1p $&t_stop 3n $&t_max
  linearize
  let w  = 2*pi*$f_lo*time
  let vi = v(xdut.xlo.lop_i) - v(xdut.xlo.lon_i)
  let vq = v(xdut.xlo.lop_q) - v(xdut.xlo.lon_q)
  let ir = 2*mean(vi*cos(w))
  let ii = -2*mean(vi*sin(w))
  let qr = 2*mean(vq*cos(w))
  let qi = -2*mean(vq*sin(w))
  echo "sweep $f_lo $&band_index $&ir $&ii $&qr $&qi"
  destroy all
end
.endc
.end
