==========================================================
Quad bases forced through 10 ohm lost the operating point
==========================================================

The first frozen-LO step forced each quad base to its sampled voltage
through 10 ohm (and through 1 mohm before that) to read the current that
holds it. At typical, with the bases 34 to 46 mV from their own operating
point, dynamic and true gmin stepping and source stepping all failed, the
last one on a transistor of the bias cell, and the step stopped with
"timestep too small".

Cause: not traced further. The four bases share vb_lo, whose source
resistance of about 12 kohm is three times that of each 4 kohm base
resistor, so a stiff hold on all four bases also fixes vb_lo.

Fix: ideal DC currents hold the bases. The bench measures each base's own
and shared resistance once a band, sets the currents from them, and corrects
twice, after which every base is within 7 uV of its target at the three
corners.
