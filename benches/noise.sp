Iroise-Quad noise bench: double-sideband noise figure estimate, both bands
* ------------------------------------------------------------------------------
* noise.sp  Frozen-LO noise estimate of the front and IF amplifiers
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* with the quads frozen at LO phases and averaged, as the specification sets.
* Every drawn cell (lo_core, micromixer, if_amp, bias, level_shifter and
* test_bus) is simulated from its extraction.
*
* An LO-only transient gives each quad base at 16 instants of one LO period,
* and the RF tone at the LO frequency in cosine and sine phase gives the
* first-harmonic gain from the source EMF to each IF output as a DC shift.
* DC currents then hold the bases at each instant while .noise reads the IF
* outputs and the differential current into each quad's emitters, at the IF
* and at the band. tools/noise.py swaps the emitter path's share at the IF for
* its share at the band and divides by both sidebands of the source at the
* first-harmonic gain. The holding currents are ideal sources, which is the
* specification's own method.
*
* Left out: noise of the LO path and quads at the LO harmonics that the
* switching mixes down, the RF stage's noise between the band and the LO
* harmonics (every harmonic's sidebands take the noise at the band), and the
* IF chain between DC and 20 MHz beyond the frozen ratio of the two.
*
* In .noise at 290 K a 1.1 kohm rppd gives 4kTR to three digits, and the
* fully-on sg13_hv_nmos and sg13_hv_pmos swap switches of the IF amplifiers
* give the positive thermal noise of their on-resistance at zero drain
* current.
.param lo_dbm = 0
.param f_lo   = 2.4e9
.param band   = 0
.param rf_amp = 0
.param rf_ph  = 0
.param lo_amp = {2*sqrt(0.1*10**(lo_dbm/10))}

.include benches/noise_front.inc

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* ------------------------------------------------------------------------------
* LO and RF through 50 ohm and DC blocks
* ------------------------------------------------------------------------------
* The RF source resistor is noiseless here, and tools/noise.py adds its noise
* at 290 K from the emitter transfer at the band. ngspice 45 reads a
* resistor's temp as degrees above 27 C in .noise (temp=16.85 makes 317 K at
* every corner), so no instance temperature can stand in.
vlo     lo_src  0  dc 0 sin(0 {lo_amp} {f_lo})
rlo     lo_src  lo_blk 50
clo     lo_blk  lo_in  100p
vrf     rf_src  0  dc 0 ac 1 sin(0 {rf_amp} {f_lo} 0 0 {rf_ph})
rrf     rf_src  rf_blk 50 noisy=0
crf     rf_blk  rf_in  100p

* ------------------------------------------------------------------------------
* Frozen LO on the quad bases
* ------------------------------------------------------------------------------
* DC currents into the bases hold each phase, so every base keeps its own
* impedance and noise. The four bases share vb_lo, whose source resistance is
* about three times that of each base resistor, so the currents are solved
* with the shared term.
ihbpi   0  bpi  0
ihbni   0  bni  0
ihbpq   0  bpq  0
ihbnq   0  bnq  0

.control
set noaskquit
set phase_list = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* 8 ns of settling, because the IF amplifiers still move the zero-IF shift by
* 0.7 % after 4 ns (0.2 % after 8 ns, against a 12 ns settle, typical). The
* record is 8 LO periods at 64 points a period, so every fourth point is one
* of the 16 phases. The RF tone is -40 dBm available.
setplot const
let phases   = 16
let per_pts  = 64
let periods  = 8
let t_settle = 8n
let rf_emf   = 6.32456e-3
let f_if     = 20e6
let f_low    = 100e3

foreach fr 2.4e9 5.2e9
  set band = _5g2
  set bandbit = 1
  if $fr = 2.4e9
    set band = _2g4
    set bandbit = 0
  end
  set out = noise{$band}.txt
  echo "band $band" > $out
  alterparam f_lo = $fr
  alterparam band = $bandbit
  setplot const
  let tstep = 1/($fr*per_pts)
  let tmax  = 1/($fr*80)
  let tstop = t_settle + periods/$fr

  * ----------------------------------------------------------------------------
  * LO-only transient and RF at the LO frequency
  * ----------------------------------------------------------------------------
  * runs 0, 1 and 2: LO only, RF in cosine phase, RF in sine phase
  foreach run 0 1 2
    alterparam rf_amp = 0
    alterparam rf_ph = 0
    if $run = 1
      alterparam rf_amp = $&rf_emf
    end
    if $run = 2
      alterparam rf_amp = $&rf_emf
      alterparam rf_ph = 90
    end
    reset
    save bpi bni bpq bnq if_ip if_in if_qp if_qn
    tran $&tstep $&tstop $&t_settle $&tmax
    linearize bpi bni bpq bnq if_ip if_in if_qp if_qn
    let npts = per_pts*periods
    let vi = v(if_ip) - v(if_in)
    let vq = v(if_qp) - v(if_qn)
    let dc_i = mean(vi[0,npts-1])
    let dc_q = mean(vq[0,npts-1])
    echo "dc_if $run $&dc_i $&dc_q" >> $out
    if $run = 0
      let w  = 2*pi*$fr*time[0,npts-1]
      let di = v(bpi)[0,npts-1] - v(bni)[0,npts-1]
      let dq = v(bpq)[0,npts-1] - v(bnq)[0,npts-1]
      let amp_i = 2*sqrt(mean(di*cos(w))^2 + mean(di*sin(w))^2)
      let amp_q = 2*sqrt(mean(dq*cos(w))^2 + mean(dq*sin(w))^2)
      echo "lo_amp $&amp_i $&amp_q" >> $out

      * each phase averaged over the periods of the record
      let base_bpi = vector(phases)*0
      let base_bni = vector(phases)*0
      let base_bpq = vector(phases)*0
      let base_bnq = vector(phases)*0
      foreach k $phase_list
        foreach p 0 1 2 3 4 5 6 7
          let n = 4*$k + per_pts*$p
          let base_bpi[$k] = base_bpi[$k] + v(bpi)[n]/periods
          let base_bni[$k] = base_bni[$k] + v(bni)[n]/periods
          let base_bpq[$k] = base_bpq[$k] + v(bpq)[n]/periods
          let base_bnq[$k] = base_bnq[$k] + v(bnq)[n]/periods
        end
      end
      set tplot = $curplot
      setplot const
      let bpi_k = {$tplot}.base_bpi
      let bni_k = {$tplot}.base_bni
      let bpq_k = {$tplot}.base_bpq
      let bnq_k = {$tplot}.base_bnq
    end
    destroy all
  end
  echo "rf_emf $&rf_emf" >> $out

  * ----------------------------------------------------------------------------
  * Frozen phases
  * ----------------------------------------------------------------------------
  alterparam rf_amp = 0
  alterparam rf_ph = 0
  reset
  op
  setplot const
  foreach x bpi bni bpq bnq
    let v0_{$x} = op1.v({$x})
  end
  destroy all
  alter ihbpi dc = 10u
  op
  setplot const
  let r_own = (op1.v(bpi) - op1.v(bni))/10u
  let r_com = (op1.v(bni) - v0_bni)/10u
  let r_sum = r_own + 4*r_com
  destroy all

  foreach k $phase_list
    setplot const
    let tg_bpi = bpi_k[$k]
    let tg_bni = bni_k[$k]
    let tg_bpq = bpq_k[$k]
    let tg_bnq = bnq_k[$k]
    let e_sum = 0
    foreach x bpi bni bpq bnq
      let e_{$x} = tg_{$x} - v0_{$x}
      let e_sum = e_sum + e_{$x}
      let ih_{$x} = 0
    end

    * two corrections from the resistance model, then the check
    foreach step 1 2 3
      setplot const
      foreach x bpi bni bpq bnq
        let ih_{$x} = ih_{$x} + (e_{$x} - r_com*e_sum/r_sum)/r_own
        let value = ih_{$x}
        alter ih{$x} dc = $&value
      end
      destroy all
      op
      setplot const
      let e_sum = 0
      foreach x bpi bni bpq bnq
        let e_{$x} = tg_{$x} - op1.v({$x})
        let e_sum = e_sum + e_{$x}
      end
    end
    let err = max(max(abs(e_bpi), abs(e_bni)), max(abs(e_bpq), abs(e_bnq)))
    echo "hold $k $&err" >> $out
    destroy all

    * output and emitter-current noise at the IF and near DC
    * probes 0 to 3: IF output I and Q, emitter current I and Q
    foreach probe 0 1 2 3
      if $probe = 0
        noise v(if_ip,if_in) vrf lin 2 $&f_low $&f_if
      end
      if $probe = 1
        noise v(if_qp,if_qn) vrf lin 2 $&f_low $&f_if
      end
      if $probe = 2
        noise v(sense_i) vrf lin 2 $&f_low $&f_if
      end
      if $probe = 3
        noise v(sense_q) vrf lin 2 $&f_low $&f_if
      end
      setplot noise1
      let o_low = onoise_spectrum[0]
      let o_if  = onoise_spectrum[1]
      let g_low = onoise_spectrum[0]/inoise_spectrum[0]
      let g_if  = onoise_spectrum[1]/inoise_spectrum[1]
      echo "phase $k $probe low $&o_low $&g_low" >> $out
      echo "phase $k $probe if $&o_if $&g_if" >> $out
      destroy all
    end

    * emitter-current noise at the band
    foreach probe 2 3
      if $probe = 2
        noise v(sense_i) vrf lin 1 $fr $fr
      else
        noise v(sense_q) vrf lin 1 $fr $fr
      end
      let o_band = onoise_spectrum
      let g_band = onoise_spectrum/inoise_spectrum
      echo "phase $k $probe band $&o_band $&g_band" >> $out
      destroy all
    end
  end
end
.endc
.end
