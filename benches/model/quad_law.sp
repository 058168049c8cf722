Iroise-Quad model run: quad conversion against LO amplitude
* ------------------------------------------------------------------------------
* quad_law.sp  One quad, sine LO, emitter current imbalance
* ------------------------------------------------------------------------------
* The bias cell is simulated from its extraction, the quad from its
* schematic.
* A static emitter imbalance comes out at the LO frequency scaled by the
* fundamental of the switching function, the same factor that converts RF
* to IF. The two signs of the imbalance are run and subtracted, which removes
* the LO feedthrough. Each "quad" line holds the LO fundamental at the quad's
* pins and the output fundamental, both complex and differential.

.param f_lo   = 2.4e9
.param lo_amp = 0.1
.param di     = 20u
.param sign   = 1

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* bias rails
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias
ridac idac  0 10k
riifi iif_i 0 10k
riifq iif_q 0 10k

* LO from the balun's output level and load resistance
vlop  lop_s 0  dc {vdd - 0.04} sin({vdd - 0.04} {lo_amp/2} {f_lo})
vlon  lon_s 0  dc {vdd - 0.04} sin({vdd - 0.04} {-lo_amp/2} {f_lo})
rlop  lop_s lop 92
rlon  lon_s lon 92

* quad, its emitter currents and the IF amplifier input load
xquad lop lon emp emn ifp ifn vb_lo vdd 0 quad
iemp  emp 0 {0.4m + sign*di}
iemn  emn 0 {0.4m - sign*di}
vcm   vcm 0 1.35
rinp  ifp vg 4k
rinn  ifn vg 4k
rfb   vg  vcm 4k
cvg   vg  0 1n
cqp   ifp 0 0.3p
cqn   ifn 0 0.3p

* KLU with gmin stepping in steps of 3, as in the whole-macro benches
.options method=trap klu gminfactor=3
.save v(lop) v(lon) v(ifp) v(ifn)

.control
* 5 ns window after 3 ns: 12 LO periods at 2.4 GHz, 26 at 5.2 GHz
set t_open = 3n
set t_stop = 8n

foreach f_lo 2.4e9 5.2e9
  alterparam f_lo = $f_lo
  if $f_lo < 3e9
    set t_max = 5p
  else
    set t_max = 2.5p
  end
  foreach amp 0.05 0.075 0.1 0.125 0.15 0.2
    foreach sign 1 -1
      alterparam lo_amp = $amp
      alterparam sign = $sign
      reset
      tran 1p $t_stop $t_open $t_max
      linearize
      let w  = 2*pi*$f_lo*time
      let vl = v(lop) - v(lon)
      let vo = v(ifp) - v(ifn)
      let lr = 2*mean(vl*cos(w))
      let li = -2*mean(vl*sin(w))
      let or = 2*mean(vo*cos(w))
      let oi = -2*mean(vo*sin(w))
      echo "quad $f_lo $amp $sign $&lr $&li $&or $&oi"
      destroy all
    end
  end
end
.endc
.end
