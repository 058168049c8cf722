===================================================
Gear integration left the 5.2 GHz phase unconverged
===================================================

The IF-record benches (chip, compression, trim, trim_span and the model's
front run) fit one IF period of the I and Q outputs, and their time step
sits at the maximum step for the whole record. The error of the fitted
phase therefore falls with the square of the step, and a finer step costs
in proportion.

With Gear integration at 80 points a LO period (5 ps at 2.4 GHz, 2.5 ps at
5.2 GHz), halving the step still moved the 5.2 GHz phase error by 0.12 deg,
over the 0.1 deg that an IF-record bench must hold. The runs below are the
mismatch bench at slow with no mismatch (schematic netlists, LO 0 dBm,
5.2 GHz, window 10 to 60 ns) and the chip bench at typical (same netlists
and LO, 5.2 GHz, window 10 to 60 ns).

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

Fix: the IF-record benches integrate with the trapezoidal rule
(.options method=trap in the deck), which reads the phase at 2.5 ps where
Gear needs 1.25 ps. Gear stays the project's default for every other bench.

With KLU in place of the default solver (design failure note "Operating
point lost with KLU at ff, 2.7 V") the figures did not move, and the step
was then coarsened to cut the cost of CI. The benches now run the table
below. Each step was checked once by halving it, at the bench's dearest
corner, on private copies of the decks with only the step changed (lo_core
extracted, LO 0 dBm, RF -40 dBm unless stated, window 15 to 65 ns, codes of
the bench).

===============  ===========  ===========  =====================================
Bench            2.4 GHz      5.2 GHz      Points a LO period (2.4 / 5.2 GHz)
===============  ===========  ===========  =====================================
chip             10 ps        3.333 ps     42 / 58
compression      10 ps                     42
trim             10 ps        3.333 ps     42 / 58
front run        10 ps        3.333 ps     42 / 58
trim_span        10 ps        2.5 ps       42 / 77
===============  ===========  ===========  =====================================

The table gives phase error in degrees at the bench's step and at half of
it.

=====================================  ========  =========  =========  ======
Bench, corner, band                    Code      Step       Halved     Change
=====================================  ========  =========  =========  ======
chip, slow, 2.4 GHz                    mid       -1.538     -1.565     0.027
chip, slow, 5.2 GHz                    mid       1.365      1.437      0.072
compression, slow, -40 dBm             mid       -1.538     -1.565     0.027
compression, slow, -20 dBm             mid       -1.541     -1.569     0.028
trim, slow, 2.4 GHz                    9/8       0.928      0.904      0.025
trim, slow, 5.2 GHz                    7/8       -0.028     0.049      0.077
front run, slow, 2.4 GHz               mid       -1.550     -1.576     0.026
front run, slow, 5.2 GHz               mid       -1.400     -1.473     0.073
trim_span, typical, 2.4 GHz            mid       0.123      0.065      0.058
trim_span, typical, 2.4 GHz            var 15    16.844     16.814     0.030
trim_span, typical, 2.4 GHz            var 0     -19.661    -19.692    0.031
trim_span, typical, 2.4 GHz            bal 15    3.190      3.099      0.091
trim_span, typical, 2.4 GHz            bal 0     -3.391     -3.411     0.020
trim_span, typical, 5.2 GHz            mid       -0.461     -0.503     0.042
trim_span, typical, 5.2 GHz            var 15    -30.180    -30.249    0.069
trim_span, typical, 5.2 GHz            var 0     16.952     16.925     0.027
trim_span, typical, 5.2 GHz            bal 15    -4.420     -4.456     0.036
trim_span, typical, 5.2 GHz            bal 0     4.050      4.001      0.049
=====================================  ========  =========  =========  ======

At 3.333 ps the trim_span bench's 5.2 GHz record at varactor code 15, 30 deg
from quadrature, moved by 0.122 deg when the step was halved (-30.109
against -30.231 deg), so that bench keeps 2.5 ps in that band. Image
rejection still moves by up to 3.1 dB for a halved step (trim, slow,
5.2 GHz, 68.53 against 65.42 dB), because at 37 to 69 dB it resolves
hundredths of a degree.

The mismatch bench, with its production-trim records, was checked the same
way at slow on two mismatch samples at -20 and 85 C, record by record at the
same codes (16 records, each at 5 ps and 1.667 ps against 10 ps and
3.333 ps). Every halved-step copy picked the same codes, and phase error
moved by 0.009 to 0.051 deg at 2.4 GHz and 0.076 to 0.088 deg at 5.2 GHz,
within 0.1 deg but close to it.
