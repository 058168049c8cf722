* ------------------------------------------------------------------------------
* noise_front.inc  Front and IF amplifiers for the noise bench
* ------------------------------------------------------------------------------
* The rx_core level with sense sources between the micromixer and the quad
* emitters, every drawn cell from its extraction, and both IF amplifiers on
* the macro's output loads. sense_i and sense_q carry the
* differential current into each quad's emitters. bpi, bni, bpq and bnq
* reach the quad bases, and the IF pairs are the outputs.

* ------------------------------------------------------------------------------
* Codes at mid code 8
* ------------------------------------------------------------------------------
* Code and swap pins are held at their levels through 2 kohm, in place of the
* level shifters, which carry no signal here.
vhi   hi   0  {vdd}
rva0  va0  0  2k
rva1  va1  0  2k
rva2  va2  0  2k
rva3  va3  hi 2k
rvab0 vab0 hi 2k
rvab1 vab1 hi 2k
rvab2 vab2 hi 2k
rvab3 vab3 0  2k
rg0   g0   0  2k
rg1   g1   0  2k
rg2   g2   0  2k
rg3   g3   hi 2k
rg0b  g0b  hi 2k
rg1b  g1b  hi 2k
rg2b  g2b  hi 2k
rg3b  g3b  0  2k
vswq  swqs  0 {band*vdd}
vswqb swqbs 0 {(1 - band)*vdd}
rswq  swqs  swq  2k
rswqb swqbs swqb 2k

* ------------------------------------------------------------------------------
* Bias, LO inductors and LO core
* ------------------------------------------------------------------------------
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias
xl1   lo_in arm_i ind_l1
xl2   lo_in mid_q ind_l2
xlo   lo_in arm_i mid_q va0 va1 va2 va3 vab0 vab1 vab2 vab3
+     g0 g1 g2 g3 g0b g1b g2b g3b idac vb_pair vb_casc vb_lo
+     emp_i emn_i emp_q emn_q ifp_i ifn_i ifp_q ifn_q
+     vtail_i vtail_q vdd 0 lo_core

* quad bases
vbpi  xlo.xqi_bp bpi 0
vbni  xlo.xqi_bn bni 0
vbpq  xlo.xqq_bp bpq 0
vbnq  xlo.xqq_bn bnq 0

* ------------------------------------------------------------------------------
* RF stage and emitter current sense
* ------------------------------------------------------------------------------
xmm   rf_in oip_i oin_i oip_q oin_q vb_rf vdd 0 micromixer
vsip  oip_i emp_i 0
vsin  oin_i emn_i 0
vsqp  oip_q emp_q 0
vsqn  oin_q emn_q 0
bsi   sense_i 0 v = i(vsip) - i(vsin)
bsq   sense_q 0 v = i(vsqp) - i(vsqn)

* ------------------------------------------------------------------------------
* IF amplifiers and loads
* ------------------------------------------------------------------------------
xifi  ifp_i ifn_i if_ip if_in if_ip if_in 0   vdd  iif_i vcm_if vdd 0 if_amp
xifq  ifp_q ifn_q if_qp if_qn if_qp if_qn swq swqb iif_q vcm_if vdd 0 if_amp
rli   if_ip if_in 2k
cli1  if_ip 0 1p
cli2  if_in 0 1p
rlq   if_qp if_qn 2k
clq1  if_qp 0 1p
clq2  if_qn 0 1p
