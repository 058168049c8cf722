=============================================
CPU time of the macro with the test bus drawn
=============================================

The first test bus folded each 100 kohm series resistor into fifteen
12.8 um segments under its own slice. It passed its own sign-off, but the
whole-macro benches grew slower when it replaced the schematic. Each
segment brings an inner node and a floating body node with its coupling
capacitors, so the seven resistors added about 200 nodes to every
whole-macro bench. A count of instructions under Valgrind over the first
1.5 us of the startup bench (fast, ngspice run alone on the bench's own
deck) gave the cost of one time step. The other cells of each netlist were
from their schematics unless the table names them.

=================================================  ====================
Netlist                                            Million instructions
                                                   a time step
=================================================  ====================
All three cells from schematics                    15.52
Test bus extracted, fifteen segments a resistor    17.15
Test bus extracted, one segment a resistor         15.87
All three extracted, one segment a resistor        16.44
All three extracted, test bus capacitors left out  15.67
=================================================  ====================

Fix: each series resistor is one straight 192 um segment, laid along the
cell under the NMOS row, with m brought back to its slice on Metal3. The
test bus then adds no node beyond the schematic's but seven body nodes, its
area grew from 6999 to 7734 um2, and its row holds at 28.59 mV
(tbus_reading, fast, extracted).

Still open: the 502 wiring capacitors of the test bus, most of them
between the select tracks and the risers that cross them, keep the
three extracted cells 6 % dearer a time step, 5 points of it from the
test bus. The chip bench at typical took
758.2 s against 690.6 s with the schematic cells, both run side by side.
Shielding the tracks, or moving the select lines out of the channel that
every riser crosses, has not been tried.
