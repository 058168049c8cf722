===========================================
IF amplifier margin lost to two extra poles
===========================================

The differential loop had 44 degrees of phase margin at the fast corner. The
gate capacitance of the input pair with the 4 kohm and 8 kohm network put a
pole into the feedback factor. The common-mode loop had 43 degrees, from the
20 kohm sense node with the gate of the common-mode pair, near 300 MHz.

Fix: 50 fF across each 8 kohm feedback resistor and 80 fF across each 40 kohm
sense resistor. The if_loop bench then gives 62.1 to 71.6 degrees for every
loop at the three corners (schematic netlist of if_amp).
