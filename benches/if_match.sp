Iroise-Quad IF match bench: I and Q amplifiers on their quad loads at 20 MHz
* ------------------------------------------------------------------------------
* if_match.sp  I/Q gain and phase match of the IF amplifiers
* ------------------------------------------------------------------------------
* One sample a run. Every kit device carries its mismatch draw: both IF
* amplifiers, both quads that load their inputs, and the bias cell. The same
* differential current enters each quad's outputs, so the ratio of the two
* amplifiers' outputs is the IF path's own I/Q mismatch, which the LO trim
* must absorb along with the LO path's. The IF amplifiers and the bias cell
* are simulated from their extractions, the quads from their schematic.

.param band = 0

vdd     vdd     0  {vdd}
bibias  0 ibias  i = {100u/300.15} * (temper + 273.15)

* bias rails
xbias ibias vb_rf vb_lo vb_casc vb_pair vcm_if idac iif_i iif_q vdd 0 bias
ridac idac  0 10k
vswq  swq   0  {band*vdd}
vswqb swqb  0  {(1 - band)*vdd}

* quads at a balanced LO, emitters at the RF stage's bias current
vlo   lo_s  0  {vdd - 0.04}
rlop  lo_s  lop 92
rlon  lo_s  lon 92
xqi   lop lon epi eni oip oin vb_lo vdd 0 quad
xqq   lop lon epq enq oqp oqn vb_lo vdd 0 quad
iepi  epi 0 0.4m
ieni  eni 0 0.4m
iepq  epq 0 0.4m
ienq  enq 0 0.4m

* IF current into the quad outputs
ioip  oip 0 dc 0 ac 1u
ioin  oin 0 dc 0 ac 1u 180
ioqp  oqp 0 dc 0 ac 1u
ioqn  oqn 0 dc 0 ac 1u 180

* IF amplifiers, I held straight, Q crossed in the 5.2 GHz band
xifi  oip oin if_ip if_in if_ip if_in 0   vdd  iif_i vcm_if vdd 0 if_amp
xifq  oqp oqn if_qp if_qn if_qp if_qn swq swqb iif_q vcm_if vdd 0 if_amp

* pin loads
rli   if_ip if_in 2k
cli1  if_ip 0 1p
cli2  if_in 0 1p
rlq   if_qp if_qn 2k
clq1  if_qp 0 1p
clq2  if_qn 0 1p

.control
* Q against I at the IF. The crossed Q amplifier of the 5.2 GHz band turns
* the ratio by 180 deg, which is taken out before the phase is printed.

* 2.4 GHz band, Q straight
ac lin 1 20e6 20e6
let ratio = (v(if_qp) - v(if_qn))/(v(if_ip) - v(if_in))
let gain_db = real(db(ratio))
let phase_deg = real(cph(ratio))*180/pi
echo "gain_mismatch_2g4_db = $&gain_db"
echo "phase_mismatch_2g4_deg = $&phase_deg"
echo "$&gain_db $&phase_deg" > if_match_2g4.txt
destroy all

* 5.2 GHz band, Q crossed
alterparam band = 1
reset
ac lin 1 20e6 20e6
let ratio = -(v(if_qp) - v(if_qn))/(v(if_ip) - v(if_in))
let gain_db = real(db(ratio))
let phase_deg = real(cph(ratio))*180/pi
echo "gain_mismatch_5g2_db = $&gain_db"
echo "phase_mismatch_5g2_deg = $&phase_deg"
echo "$&gain_db $&phase_deg" > if_match_5g2.txt
.endc
.end
