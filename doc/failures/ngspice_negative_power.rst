=================================================
ngspice raises a negative base as its magnitude
=================================================

The third-harmonic case of the noise known-answer mixer read 11.5 dB against
an answer of 4.27 dB, and its zero-IF gain came out 90 degrees off and at
less than half its size. Its switching law held ``(x/a0)**3``, and the same
with ``pow()`` behaved alike: for a negative base ngspice returns the cube of
the magnitude, so the law lost its sign on every negative half-cycle.

Fix: the cube is written as a product. The case then reads 4.26 dB.
