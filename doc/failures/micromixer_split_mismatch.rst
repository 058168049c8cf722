========================================
Mismatch yield held down by the RF split
========================================

The mismatch bench at slow (40 samples, 85 C, schematic netlists) gave 35 of
40 samples over 22 dB, in both bands, against 0.95 of them. The worst
samples read 17 to 21 dB with the same figure in both bands, and their I/Q
gain ratio was -1.5 to -2.5 dB while the phase error was under 1 degree at
2.4 GHz.

Attempt 1: the balun DAC arrays and the balun tails were written as single
devices with a finger a unit instead of m copies, which share one mismatch
draw, and the quad loads were made four times larger in area. The yield
stayed at 0.875 (mismatch bench, slow, 85 C), so these were not the cause.
The changes stand, because they model the arrays as drawn.

Cause: a rerun of the worst sample with the LO and DC levels printed showed
equal LO amplitudes at the two quads (122 and 120 mV) and DC currents 1.31
to 1 between the I and Q quads. The micromixer splits its RF current
between the quads through two common-base halves that share base and
emitter, so the split follows their saturation currents. The kit draws the
area of every npn13G2 with a 10% sigma whatever its Nx, so two Nx=4 halves
split to about 14%.

Fix (attempt 2): each half of Q3 and Q4 is four Nx=1 devices in parallel,
which halves the sigma of the split. Mismatch bench, slow: 40 of 40 samples
over 22 dB at -20 C and at 85 C in both bands, worst 22.5 dB (5.2 GHz,
85 C).
