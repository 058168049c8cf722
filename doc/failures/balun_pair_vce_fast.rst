============================================
Balun pair Vce over 1.5 V at the fast corner
============================================

The first whole-macro run at the three corners (signoff run of
iroise_quad.toml, schematic netlists) gave 1.593 V on Q1 of the I balun in
the chip bench (fast, LO +3 dBm, RF -20 dBm), 1.619 V on Q2 of the I balun in
the startup bench with ibias arriving after vdd, and 1.491 V on the same Q1
in the tbus_select bench with vb_pair switched onto a 50 pF cable at 0 V.
The DC Vce of the pair is 1.20 V at fast.

Cause: when the LO turns Q1 off, its cascode Q3 carries no current and the
node between them floats up toward vb_casc, 0.27 V above its DC level at
85 C. With ibias absent the tail carries nothing and the same node floats
while vb_pair, which took 20 uA of its level from the bias mirror, fell by
0.25 V.

Attempts, each a run of one bench at one corner:

1. A 30 kohm rppd from each cascode emitter to vss (60 uA at typical) keeps
   both cascodes on. Chip bench, fast: 1.444 V at LO +3 dBm. Startup bench,
   fast: 1.540 V, now on Q1 of the Q balun in the run where ibias leaves
   2 us before vdd, still over.
2. The vb_pair divider was made four times stiffer (15.2 and 4.8 kohm,
   150 uA) with its ratio set for the same level when ibias is present, so
   it falls 0.12 V instead of 0.25 V without ibias. Startup bench, fast:
   1.447 V (ramp 1.347, ibias late 1.392, ibias early 1.447).

Both changes stand. The full sign-off run of 2026-12-22 on the final design
(schematic netlists) gives 1.463 V in the chip bench, 1.447 V in the startup
bench and 1.421 V in the tbus_select bench, all at fast.
