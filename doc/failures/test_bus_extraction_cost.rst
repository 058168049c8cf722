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

The 502 wiring capacitors of the test bus, most of them between the select
tracks and the risers that cross them, and those of the other drawn leaf
cells still kept the macro dearer. With every leaf cell drawn, 2675
capacitors and 3786 equations (against 617 and 3339 with the schematics)
made one chip run at typical about 13 % dearer, and a mismatch sample
about 6 %. The capacitors, not the devices, set the cost: with every
coupling of the leaf cells moved to ground, the chip deck ran as fast as
with the schematic cells. Three reductions of the extraction brought the
cost back:

- the series segments of a long rppd are merged back into the schematic's
  one resistor (tools/merge_series.py), which takes 207 equations out of
  the bias cell and 104 out of the two IF amplifiers;
- micromixer's Q1 and Q2 stay one Nx=8 device each in the schematic, which
  lvs matches to the eight drawn units and which the extraction keeps as
  one device;
- in the leaf cells each floating resistor body is eliminated exactly and
  couplings under 1 fF go to vss on both nets (tools/ground_caps.py),
  which keeps every net's capacitance. Such a coupling is over 30 kohm at
  5.2 GHz. lo_core keeps its capacitors as extracted.

The table gives the CPU time of the first 8 ns of the chip deck at typical
(user time, three runs each in turn on the otherwise idle 8-core machine,
netlists made by ``signoff sim`` on 2026-12-24). The schematic cells are
those of commit fea8a4c, where only lo_core was drawn.

======================================================  ==========  ==========
Leaf cells in the deck                                  Capacitors  CPU time
======================================================  ==========  ==========
Schematics with estimated wire loads (fea8a4c)          617         16.2 s
Extracted, couplings under 0.1 fF grounded              1589        19.1 s
Extracted, couplings under 1 fF grounded                1169        16.6 s
Extracted, every coupling of the leaf cells grounded    856         16.3 s
======================================================  ==========  ==========

With the 1 fF rule the cell rows moved by at most 0.4 deg against the
extraction as Magic writes it (if_amp loop phase margin 61.96 to 62.34 deg,
fast) and the other cell rows by under 0.3 %.
