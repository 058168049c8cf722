=================================================
Ground rail of the network cut off after a resize
=================================================

After the varactor fingers grew from 2.75 um to 11 um (bank A) and 7 um
(bank B), lvs of the whole core matched its netlist but failed on RTI and on
the tail nmos of the Q balun, which reached ground only through the
substrate (signoff run signoff/lo_core.toml --only drc,lvs). The network's
centre ground rail sat at the mean height of the two banks' resistor ground
rails. Taller devices moved the bank rails 2 um apart, so the 1 um centre
rail touched neither, and the right-hand ground spine lost its metal path
to the vss label.

Fix: a Metal1 strap joins the centre rail to each bank's rail at the bank's
edge, whatever the bank's height. The quadgen cell checked alone had passed
lvs with the same fault, so every change is now checked on the whole core.
