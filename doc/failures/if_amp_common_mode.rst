=================================================
IF amplifier first-stage common mode was floating
=================================================

A first prototype of the IF amplifier, with PMOS current-source loads on the
input pair and common-mode feedback only on the output sinks, came to an
operating point near 0 V on every node. The first-stage common mode had no
defining path.

Fix: two 30 kohm resistors join the first-stage outputs to the gates of the
PMOS loads, so the loads set their own bias. Raising them to 60 kohm cut the
common-mode phase margin to 37 degrees at the fast corner, because that pole
enters the common-mode loop through the Miller capacitors, so they stay at
30 kohm. if_loop bench, all three corners, schematic netlist of if_amp.
