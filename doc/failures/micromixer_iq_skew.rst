=====================================================
I/Q skew from the first micromixer output routes
=====================================================

The first drawn micromixer took the image rejection at the mid code from
58.60 to 57.44 dB at 2.4 GHz and from 49.55 to 48.64 dB at 5.2 GHz (chip
bench, typical, LO 0 dBm, micromixer extracted against its schematic). The
micromixer bench put the Q output current 0.020 deg (2.4 GHz) and 0.044 deg
(5.2 GHz) behind the I current at typical. Both output rows crossed their
buses the same way, so the Q net of each row took the Metal2 bridge and
0.16 fF more to ground. rf_int and vb_rf ran down the axis over the Metal3
jog of the I nets, and the array's collector buses ended under the left
end of one output bus and the right end of the other.

Fix: the two rows cross in opposite senses, so the I and the Q pair each
carry one bridge. rf_int reaches the Q3 emitters two columns either side of
the axis and vb_rf comes down half a column either side, so both cross the
I and Q buses alike, and the array's buses span the whole row. The skew is
now -0.002 and -0.004 deg and the chip bench gives 58.77 and 49.72 dB at
the same corner.
