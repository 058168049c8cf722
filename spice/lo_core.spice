* ------------------------------------------------------------------------------
* lo_core.spice  LO path from the network to both quads
* ------------------------------------------------------------------------------
* Inductors L1 and L2 stay outside the drawn core and attach at lo_in, arm_i
* and mid_q. Bank B of the network takes the complement of the varactor code.

.subckt lo_core lo_in arm_i mid_q
+ va0 va1 va2 va3 vab0 vab1 vab2 vab3
+ g0 g1 g2 g3 g0b g1b g2b g3b
+ iref_dac vb_pair vb_casc vb_lo
+ emp_i emn_i emp_q emn_q ifp_i ifn_i ifp_q ifn_q
+ vtail_i vtail_q vdd vss

* quadrature network
xqg   lo_in arm_i mid_q arm_q va0 va1 va2 va3 vab0 vab1 vab2 vab3 vdd vss quadgen

* balun tails
xdac  iref_dac g0 g1 g2 g3 g0b g1b g2b g3b vtail_i vtail_q vdd vss balun_dac

* limiting baluns
xbi   arm_i lop_i lon_i vtail_i vb_pair vb_casc vdd vss lo_balun
xbq   arm_q lop_q lon_q vtail_q vb_pair vb_casc vdd vss lo_balun

* switching quads
xqi   lop_i lon_i emp_i emn_i ifp_i ifn_i vb_lo vdd vss quad
xqq   lop_q lon_q emp_q emn_q ifp_q ifn_q vb_lo vdd vss quad

.ends lo_core
