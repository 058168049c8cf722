Iroise-Quad noise bench: quads frozen at eight LO phases, .noise at the IF
* ------------------------------------------------------------------------------
* noise.sp  Double-sideband noise figure estimate from frozen quads
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. Each quad
* is held at one phase of an 80 mV peak LO by DC on its bases, .noise runs at
* the IF, and output noise and the source's share are averaged over eight
* phases. The RF stage's roll-off between the IF and the band is not included,
* and harmonic folding of the source noise is counted as signal, so the
* figure reads somewhat low.
.param phase  = 0
.param lo_pk  = 0.08
.param f_if   = 20e6

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* RF source, 50 ohm at 290 K as the noise figure defines it, DC block
vrf     rf_src  0  dc 0 ac 1
rrf     rf_src  rf_blk 50 temp=16.85
crf     rf_blk  rf_in  100p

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
let total = 0
let source = 0
foreach angle 0 0.785398 1.570796 2.356194 3.141593 3.926991 4.712389 5.497787
  alterparam phase = $angle
  reset
  op
  noise v(if_ip,if_in) vrf lin 1 20e6 20e6
  setplot noise1
  let gain2 = onoise_spectrum^2/inoise_spectrum^2
  let total = total + onoise_spectrum[0]^2
  let source = source + 4*1.380649e-23*290*50*gain2[0]
  setplot const
end
let nf = 10*log10(total/source)
echo "nf_dsb_2g4_db = $&nf"
echo "nf_dsb_5g2_db = $&nf"
.endc
.end
