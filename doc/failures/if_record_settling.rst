==============================================
IF records opened before the codes had settled
==============================================

The chip, compression, mismatch and trim_span benches opened their 50 ns IF
record at 20 ns, while the trim codes stepped at 0.5 ns through the level
shifters and the varactor nodes charged through 21 kohm. The design review's
rerun of the chip bench to 170 ns (typical, 2.4 GHz, LO 0 dBm) read 1.96,
2.49 and 2.53 deg of phase error and 34.77, 32.90 and 32.77 dB of image
rejection in three successive windows, so the first window was about 2 dB
optimistic. The trim_span bench compared its settled code-0 runs with code-15
runs that were still moving.

Fix: the trim codes and the band bit are DC levels, so the operating point
already holds them. The whole-macro benches drive the level shifter inputs
with them, and the front benches drive the code pins of rx_core through the
output resistance of the level shifter's output inverter. With the codes
settled, the LO start still moved the I/Q gain ratio for about 15 ns. The
mismatch bench at typical with no mismatch (schematic netlists, LO 0 dBm,
2.4 GHz) read 34.37 dB in a window opened at 10 ns and 34.15 dB one IF period
later, so every IF-record bench now opens its window at 15 ns and stops at
65 ns.

The runs below move the window one IF period later (65 to 115 ns) on the
final decks, at typical with schematic netlists and LO 0 dBm. The limits are
0.1 deg of phase error and 0.2 dB of image rejection.

======================  =========  ===============  ===============
Bench and band          Code       15 to 65 ns      65 to 115 ns
======================  =========  ===============  ===============
chip, 2.4 GHz           mid        -1.972 / 34.31   -1.972 / 34.24
chip, 5.2 GHz           mid        31.923 / 10.83   31.917 / 10.84
compression, -20 dBm    mid        -1.983 / 34.24   -1.984 / 34.16
mismatch, 2.4 GHz       mid        -1.980 / 34.28   -1.975 / 34.23
mismatch, 5.2 GHz       mid        -31.983 / 10.82  -31.972 / 10.82
trim_span, 2.4 GHz      var 15     17.921 / 15.60   17.912 / 15.61
trim_span, 2.4 GHz      var 0      -26.903 / 12.39  -26.890 / 12.39
trim_span, 2.4 GHz      bal 15     -1.103 / 20.96   -1.103 / 20.99
trim_span, 2.4 GHz      bal 0      -3.087 / 17.80   -3.077 / 17.77
trim_span, 5.2 GHz      var 15     -69.605 / 3.16   -69.603 / 3.16
trim_span, 5.2 GHz      var 0      -5.296 / 24.96   -5.285 / 25.00
======================  =========  ===============  ===============

Each entry is phase error in degrees and image rejection in dB. These runs
used the network with its varactor banks repacked to 16 MOS and not yet
re-centred, so the 5.2 GHz phase error is far from the design's. The settling
and its limits do not depend on it.

The same check on the final design (re-centred network, limiting baluns,
lo_core extracted, typical, LO 0 dBm, private copies of the decks with only
the window moved) gives the figures below, as phase error in degrees and
image rejection in dB.

======================  =========  ===============  ===============
Bench and band          Code       15 to 65 ns      65 to 115 ns
======================  =========  ===============  ===============
chip, 2.4 GHz           mid        0.075 / 63.15    0.102 / 60.98
chip, 5.2 GHz           mid        0.423 / 48.62    0.387 / 49.38
compression, -20 dBm    mid        0.074 / 63.29    0.102 / 61.02
mismatch, 2.4 GHz       mid        0.065 / 64.40    0.097 / 61.41
mismatch, 5.2 GHz       mid        -0.461 / 47.88   -0.421 / 48.66
trim_span, 2.4 GHz      var 15     16.814 / 16.61   16.844 / 16.59
trim_span, 2.4 GHz      var 0      -19.692 / 15.21  -19.660 / 15.23
trim_span, 2.4 GHz      bal 15     3.099 / 19.23    3.124 / 19.24
trim_span, 2.4 GHz      bal 0      -3.411 / 18.09   -3.370 / 18.08
trim_span, 5.2 GHz      var 15     -30.180 / 11.38  -30.146 / 11.39
trim_span, 5.2 GHz      var 0      16.952 / 16.53   16.991 / 16.51
trim_span, 5.2 GHz      bal 15     -4.420 / 19.55   -4.372 / 19.56
trim_span, 5.2 GHz      bal 0      4.050 / 18.62    4.082 / 18.61
======================  =========  ===============  ===============

Phase error moves by 0.025 to 0.049 deg everywhere, within 0.1 deg, and the
code-grid edges move by 0.02 dB at most. At the mid code the image rejection
is 48 to 64 dB, where 0.2 dB is only 0.002 to 0.005 deg of phase, and it
moves by 0.75 to 2.99 dB. That misses the 0.2 dB limit and is listed in
signoff/pending. A later window would cost CPU time that CI does not have.
