* ------------------------------------------------------------------------------
* mixer.inc  Ideal multiplying mixer of known noise figure
* ------------------------------------------------------------------------------
* Stands in for benches/noise_front.inc with the same nodes. The RF pin is
* terminated in 50 ohm, a transconductance mix_g feeds the emitter sense,
* and its product with the switching law of v(bpi) - v(bni) drives mix_ro.
* The termination and mix_ro make noise at the deck's 27 C.
.param mix_g  = 0.02
.param mix_ro = 1k
.param mix_a0 = 0.316228
.param mix_c3 = 0

* Switching law, the fundamental plus mix_c3 of the third harmonic. The cube
* is written as a product because ngspice raises a negative base in ** and
* pow() as its magnitude.
.func mix(x) {x/mix_a0 + mix_c3*(4*(x/mix_a0)*(x/mix_a0)*(x/mix_a0) - 3*x/mix_a0)}

* RF termination and transconductance
rterm  rf_in 0 50
gip    0 oip_i rf_in 0 {mix_g/2}
gin    0 oin_i rf_in 0 {-mix_g/2}
gqp    0 oip_q rf_in 0 {mix_g/2}
gqn    0 oin_q rf_in 0 {-mix_g/2}
vsip   oip_i emp_i 0
vsin   oin_i emn_i 0
vsqp   oip_q emp_q 0
vsqn   oin_q emn_q 0
remp_i emp_i 0 1 noisy=0
remn_i emn_i 0 1 noisy=0
remp_q emp_q 0 1 noisy=0
remn_q emn_q 0 1 noisy=0
bsi    sense_i 0 v = i(vsip) - i(vsin)
bsq    sense_q 0 v = i(vsqp) - i(vsqn)

* LO on the bases through 1 kohm
rloin  lo_in 0 50 noisy=0
elop   lo_p 0 lo_in 0 0.5
elon   lo_n 0 lo_in 0 -0.5
rbpi   lo_p bpi 1k noisy=0
rbni   lo_n bni 1k noisy=0
rbpq   lo_p bpq 1k noisy=0
rbnq   lo_n bnq 1k noisy=0

* products into the IF loads
bmi    0 if_ip i = (i(vsip) - i(vsin))*mix(v(bpi) - v(bni))
bmq    0 if_qp i = (i(vsqp) - i(vsqn))*mix(v(bpq) - v(bnq))
roi    if_ip 0 {mix_ro} 
roq    if_qp 0 {mix_ro} 
vini   if_in 0 0
vinq   if_qn 0 0
