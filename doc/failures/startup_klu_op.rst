=========================================
Operating point lost with KLU at ff, 2.7 V
=========================================

Every whole-macro bench starts from the DC operating point of the powered
macro, with the trim codes and the band already at their levels. Newton
never reaches that point from the zero start, at any corner: the bench
current flows into the diode-connected NMOS at ibias while it is still off,
and the npn13G2 thermal limiter reports NaN. ngspice then falls back on
dynamic gmin stepping, which starts with a large conductance on every
diagonal and divides it by the gmin factor (10 by default) at each step
that converges.

With KLU, that stepping failed at the crossing of fast process, 85 C and
2.7 V (benches/crossings.toml, corner fast_hot_low, lo_core extracted). True
gmin stepping, source stepping and the transient operating point failed
after it, the startup bench's powered start stopped with "timestep too
small", and the chip bench failed the same way in all three of its LO
conditions. Both passed without KLU.

Cause: the stepping runs through the electro-thermal npn13G2 model, and
whether a given step survives depends on rounding. With the self-heating
turned off, no run failed. KLU keeps the pivot order of its first
factorisation for every later refactorisation and has no absolute pivot
threshold, so it rounds differently from the default solver and lost at
points where the default solver got through. The runs below
solve only the operating point of the startup bench, lo_core extracted,
over the three sign-off corners and the four crossings, relative pivot
thresholds (pivrel) from 1e-4 to 1e-2, and for part of the runs the codes
15/0 at band 1 and 0/15 at band 0 in place of the mid codes. The powered
start is the state of the whole-macro benches, and the unpowered start (vdd
at 0, ibias present) that of the startup bench's first run.

==========  ==================================  ====  ================================
Start       Solver and gmin factor              Runs  Operating point lost
==========  ==================================  ====  ================================
Powered     Default, 10                         21    none
Powered     Default, 3                          7     none
Powered     KLU, 10                             49    5: fast_hot_low at two
                                                      thresholds, slow at one,
                                                      fast_wcs_passives at both code
                                                      pairs
Powered     KLU, 3 to 20, self-heating off      56    none
Powered     KLU, 2                              77    none
Powered     KLU, 3                              77    none
Unpowered   Default, 10                         7     none
Unpowered   KLU, 10                             42    none
Unpowered   KLU, 2                              7     3: slow, slow_cold_high,
                                                      slow_bcs_passives
Unpowered   KLU, 3                              42    none
==========  ==================================  ====  ================================

The runs with npn13G2 self-heating off only locate the cause. Nodesets on
the bias rails, on the level-shifter latches at their codes and on the
thermal nodes each moved the failures to other corners and thresholds
rather than removing them, and a factor of 2 that held every powered start
lost the unpowered one at the cold corners.

Fix: every bench that runs KLU sets ``.options klu gminfactor=3``. The
operating points it reaches are those of the default solver. The finer
stepping costs little: with a factor of 2 the powered start took 1.9 CPU
seconds at typical against 1.6 with 10.

With the fix, the startup and tbus_select benches ran in full at the three
sign-off corners and the four crossings, and private copies of the chip,
trim_span, model lo_grid and model front decks, cut to 1 ns records, solved
every operating point of their runs at the same seven corners (lo_core
extracted). At the sign-off corners the startup and tbus_select figures
are those of the default solver to the printed digit, as the table shows
(largest Vce in V, settling time in us).

========  ==========================  ===========================
Corner    startup Vce / settling      tbus_select Vce
========  ==========================  ===========================
typical   1.286 / 1.00                1.358
slow      1.213 / 1.00                1.336
fast      1.425 / 0.99                1.397
========  ==========================  ===========================
