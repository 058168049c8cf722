===================================================
Gear integration left the 5.2 GHz phase unconverged
===================================================

With the maximum step at 80 points a LO period (5 ps at 2.4 GHz, 2.5 ps at
5.2 GHz) and the project's Gear integration, halving the step still moved
the 5.2 GHz phase error by 0.12 deg, over the 0.1 deg that the IF-record
benches must hold. The step is set by the maximum step in these runs, not
by the circuit, so the error falls with the square of the step and a finer
step costs in proportion.

The runs below are the mismatch bench at slow with no mismatch (schematic
netlists, LO 0 dBm, 5.2 GHz, window 10 to 60 ns) and the chip bench at
typical (same netlists and LO, 5.2 GHz, window 10 to 60 ns).

=============  ==============  ===============  ===============
Integration    Maximum step    mismatch, slow   chip, typical
=============  ==============  ===============  ===============
Gear           2.5 ps          -33.308 deg      31.779 deg
Gear           2 ps            -33.366 deg
Gear           1.25 ps         -33.431 deg      31.899 deg
Gear           1 ps            -33.446 deg
trapezoidal    2.5 ps          -33.429 deg      31.897 deg
trapezoidal    1.25 ps         -33.463 deg
=============  ==============  ===============  ===============

Fix: the four IF-record benches integrate with the trapezoidal rule
(.options method=trap in the deck) at 5 and 2.5 ps, which reads the phase at
2.5 ps where Gear needs 1.25 ps and costs about 10 % more than Gear at the
same step. Gear stays the project's default for every other bench. The
whole-macro benches used KLU at first, which gave the same figures to the
last printed digit and cut the chip bench's 2.4 GHz transient from 87 to
72 s, until it lost an operating point at a crossing (design failure note
"Operating point lost with KLU at ff, 2.7 V").

Halving the step on the final decks (typical, schematic netlists, LO 0 dBm,
window 15 to 65 ns, 5 and 2.5 ps against 2.5 and 1.25 ps) moved the phase
error as follows.

======================  ====  ===========  ===========  =========
Bench and band          Code  Step         Halved step  Change
======================  ====  ===========  ===========  =========
chip, 2.4 GHz           mid   -1.972       -1.976       0.004
chip, 5.2 GHz           mid   31.923       31.956       0.033
compression, -20 dBm    mid   -1.983       -1.987       0.004
mismatch, 2.4 GHz       mid   -1.980       -1.984       0.004
mismatch, 5.2 GHz       mid   -31.983      -32.016      0.033
trim_span, 2.4 GHz      15    17.921       17.905       0.016
trim_span, 2.4 GHz      0     -26.903      -26.895      0.008
trim_span, 5.2 GHz      15    -69.605      -69.649      0.044
trim_span, 5.2 GHz      0     -5.296       -5.309       0.013
======================  ====  ===========  ===========  =========

All figures are phase errors in degrees. The trim_span bench repeats the
mismatch deck's mid-code run, so only its edge varactor codes are listed.
These runs used the same netlists as the table above, with the varactor
banks repacked and the network not yet re-centred.

On the final design (re-centred network, limiting baluns, lo_core
extracted, typical, LO 0 dBm, private copies of the decks with only the
maximum step halved) the phase error moves by 0.015 and 0.042 deg in the
chip bench (2.4 and 5.2 GHz), 0.015 deg in the compression bench at both
levels, 0.015 and 0.042 deg in the mismatch bench, and 0.004 to 0.069 deg
over the ten trim_span records, all within 0.1 deg. The mid-code image
rejection still moves by 0.75 to 1.8 dB when the step is halved (chip,
2.4 GHz, 63.15 to 64.69 dB), because at 48 to 64 dB it resolves hundredths
of a degree.
