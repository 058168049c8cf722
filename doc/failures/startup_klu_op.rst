=========================================
Operating point lost with KLU at ff, 2.7 V
=========================================

The startup bench's third run starts with vdd already up and ibias present,
so ngspice first solves the macro's normal operating point. At the crossing
of fast process, 85 C and 2.7 V (benches/crossings.toml, corner
fast_hot_low, lo_core extracted) that operating point failed: dynamic and
true gmin stepping and source stepping all gave up, the transient stopped
with "timestep too small", and the bench printed no figure. The same
bench passed at the three sign-off corners and at the other three
crossings.

Cause: the deck had been switched to the KLU solver to save time. A copy of
the failing run (the powered start alone, same netlist and models) converged
without KLU and failed with it, so the solver, not the circuit, lost the
operating point.

The chip bench, which also ran with KLU, then failed the same way at the
same crossing, in all three of its LO conditions.

Fix: no bench uses KLU. startup, tbus_select, chip and compression run with
ngspice's default solver again, which costs chip and compression about 15 %
more CPU.
