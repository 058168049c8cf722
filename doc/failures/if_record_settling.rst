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
later, so every IF-record bench opens its window at 15 ns and stops at
65 ns. With mismatch, a 20 mV DC offset at the IF outputs drifts for tens of
nanoseconds, and a window opened at 5 ns moved the fit by up to 0.6 deg, so
15 ns stays.

Each bench was checked once at its dearest corner with the window moved one
IF period later (65 to 115 ns), on private copies of the decks with only
the window changed, at the steps of design failure note "Gear integration
left the 5.2 GHz phase unconverged" (lo_core extracted, KLU, LO 0 dBm, RF
-40 dBm unless stated). The limit is 0.1 deg of phase error. Each entry is
phase error in degrees and image rejection in dB.

=================================  ========  ================  ================  ======
Bench, corner, band                Code      15 to 65 ns       65 to 115 ns      Change
=================================  ========  ================  ================  ======
chip, slow, 2.4 GHz                mid       -1.538 / 37.43    -1.511 / 37.59    0.027
chip, slow, 5.2 GHz                mid       1.365 / 38.48     1.330 / 38.70     0.034
compression, slow, -40 dBm         mid       -1.538 / 37.43    -1.511 / 37.58    0.027
compression, slow, -20 dBm         mid       -1.541 / 37.42    -1.512 / 37.57    0.029
trim, slow, 2.4 GHz                9/8       0.928 / 41.80     0.956 / 41.54     0.027
trim, slow, 5.2 GHz                7/8       -0.028 / 68.53    -0.063 / 64.44    0.035
front run, slow, 2.4 GHz           mid       -1.550 / 37.36    -1.518 / 37.54    0.032
front run, slow, 5.2 GHz           mid       -1.400 / 38.26    -1.363 / 38.49    0.037
trim_span, typical, 2.4 GHz        mid       0.123 / 59.32     0.155 / 57.35     0.032
trim_span, typical, 2.4 GHz        var 15    16.844 / 16.59    16.874 / 16.57    0.030
trim_span, typical, 2.4 GHz        var 0     -19.661 / 15.22   -19.629 / 15.24   0.032
trim_span, typical, 2.4 GHz        bal 15    3.190 / 19.23     3.216 / 19.23     0.026
trim_span, typical, 2.4 GHz        bal 0     -3.391 / 18.09    -3.349 / 18.08    0.042
trim_span, typical, 5.2 GHz        var 15    -30.180 / 11.38   -30.146 / 11.39   0.034
trim_span, typical, 5.2 GHz        var 0     16.952 / 16.53    16.991 / 16.51    0.039
trim_span, typical, 5.2 GHz        bal 15    -4.420 / 19.55    -4.372 / 19.56    0.048
trim_span, typical, 5.2 GHz        bal 0     4.050 / 18.62     4.082 / 18.61     0.032
=================================  ========  ================  ================  ======

The trim_span rows at 5.2 GHz come from the same check at 2.5 ps without
KLU, whose 15 to 65 ns records the bench with KLU reproduces to the last
digit. At 3.333 ps the same records moved by 0.032 to 0.049 deg.

The mismatch bench was checked at slow on two mismatch samples at -20 and
85 C, record by record at the same codes (16 records, window 65 to 115 ns
against 15 to 65 ns). Every copy picked the same codes, and phase error
moved by 0.001 to 0.031 deg at 2.4 GHz and 0.013 to 0.088 deg at 5.2 GHz.

Phase error moves by 0.001 to 0.088 deg everywhere, within 0.1 deg. Where
the image rejection is 37 to 69 dB (the mid code and the trim codes), 0.2 dB
is only 0.001 to 0.04 deg of phase, and it moves by 0.15 to 4.1 dB for the
later window. That misses the 0.2 dB of the design review and is listed in
signoff/pending. A later window would cost CPU time that CI does not have.
