======================================================
IF loop break dropped the feedback network's load
======================================================

The if_loop bench opened each loop with a 1 kH inductor from the output to
its fb pin and drove the fb pin through 1 F from an ideal source. Above a few
hertz the output then no longer carried the feedback and common-mode sense
networks, and the fb pin saw a zero source impedance in place of the
output's. The common-mode loop read 19.2 to 19.6 dB of DC gain and the
phase margins 62.1 to 71.6 degrees.

Fix: Tian's probe, a zero-volt source between output and fb pin and a current
source at the output, both in antiphase for the differential loop and in
phase for the common-mode loop. Voltage and current injection are combined as
Middlebrook's loop gain, which a check deck of known loaded loop gain
reproduced to every printed digit. With every node loaded, the common-mode
loop reads 16.0 to 16.2 dB of DC gain.

The phase margins (schematic netlist of if_amp) are in the table below.

========  ======================  ======================
Corner    Old break, DM / CM      Tian's probe, DM / CM
========  ======================  ======================
typical   66.96 / 67.31 deg       66.37 / 71.65 deg
slow      71.59 / 70.51 deg       70.72 / 74.80 deg
fast      62.12 / 64.53 deg       61.89 / 69.10 deg
========  ======================  ======================

The planted Miller-capacitor fault still reads 40.55 degrees in the
differential loop at fast.
