* ------------------------------------------------------------------------------
* inductor.lib  Lumped spiral inductor model, Q of 10
* ------------------------------------------------------------------------------
* The kit has no inductor model. Series loss sets Q at the low band and the
* shunt loss at the high band, so Q is 10.0 at 2.4 and 5.2 GHz.

.subckt ind_l1 a b
lser   a  n1  1.785n
rser   n1 b   1.84
rshunt a  b   853
.ends ind_l1

.subckt ind_l2 a b
lser   a  n1  2.842n
rser   n1 b   2.93
rshunt a  b   1357
.ends ind_l2
