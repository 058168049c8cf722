Iroise-Quad noise bench: quads frozen at eight LO phases, .noise at the IF
* ------------------------------------------------------------------------------
* noise.sp  Double-sideband noise figure estimate from frozen quads
* ------------------------------------------------------------------------------
* Places quad from its schematic, not the drawn lo_core, because the frozen
* LO is forced onto the quad's inner base nodes.
*
* ngspice has no periodic noise analysis, so this is an estimate. Each quad
* is held at one phase of an 80 mV peak LO by DC on its bases, .noise runs at
* the IF, and output noise and the source's share are averaged over eight
* phases. The source's path is the RF stage at the IF, not in the band, and
* the frozen quads see the source's noise at one frequency, not folded from
* both sidebands and the LO harmonics; the figure is an estimate only.
.param phase  = 0
.param lo_pk  = 0.08
.param f_if   = 20e6

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* RF source, 50 ohm at 290 K as the noise figure defines it, DC block
vrf     rf_src  0  dc 0 ac 1
rrf     rf_src  rf_blk 50 temp=16.85
crf     rf_blk  rf_in  100n   $ 100 nF: the in-band DC block, transparent at the IF as it is in the band

* blocks on the signal path
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias
xmm   rf_in emp_i emn_i emp_q emn_q vb_rf vdd 0 micromixer
xqi   0     0     emp_i emn_i ifp_i ifn_i vb_lo vdd 0 quad
xqq   0     0     emp_q emn_q ifp_q ifn_q vb_lo vdd 0 quad
xifi  ifp_i ifn_i if_ip if_in if_ip if_in 0 vdd iif_i vcm_if vdd 0 if_amp
xifq  ifp_q ifn_q if_qp if_qn if_qp if_qn 0 vdd iif_q vcm_if vdd 0 if_amp
ridac idac 0 10k

* frozen LO on the quad bases, behind their coupling capacitors
blopi xqi.bp 0 v = v(vb_lo) + {0.5*lo_pk*cos(phase)}
bloni xqi.bn 0 v = v(vb_lo) - {0.5*lo_pk*cos(phase)}
blopq xqq.bp 0 v = v(vb_lo) + {0.5*lo_pk*sin(phase)}
blonq xqq.bn 0 v = v(vb_lo) - {0.5*lo_pk*sin(phase)}

* IF loads
rli     if_ip if_in 2k
cli1    if_ip 0 1p
cli2    if_in 0 1p
rlq     if_qp if_qn 2k
clq1    if_qp 0 1p
clq2    if_qn 0 1p

.control
* each noise run adds two plots, the spectrum and then the integral, so the
* k-th run's spectrum is plot noise(2k-1); sums are kept in shell variables
set np = 1
set tot = 0
set src = 0
foreach angle 0 0.785398 1.570796 2.356194 3.141593 3.926991 4.712389 5.497787
  alterparam phase = $angle
  reset
  op
  noise v(if_ip,if_in) vrf lin 2 20e6 21e6
  setplot noise$np
  let g2 = onoise_spectrum[0]^2/inoise_spectrum[0]^2
  let t = $tot + onoise_spectrum[0]^2
  let s = $src + 4*1.380649e-23*290*50*g2
  set tot = "$&t"
  set src = "$&s"
  let n = $np + 2
  set np = "$&n"
end
let nf = 10*log10($tot/$src)
echo "nf_dsb_2g4_db = $&nf"
echo "nf_dsb_5g2_db = $&nf"
.endc
.end
