==========================================================
ngspice reads a resistor's temp as an offset in .noise
==========================================================

The noise bench held its 50 ohm RF source at 290 K with ``temp=16.85`` on
the resistor. A deck of one resistor behind a noiseless divider (ngspice 45)
gave the thermal noise of 317 K with ``temp=16.85``, at 27 C and at -20 C
alike, and the noise of 27 K with ``temp=-273.15``. The instance value is
taken as degrees above 27 C, so the source read 317 K at every corner and
the estimate was about 0.4 dB low from the source alone. ``dtemp`` behaves as
documented, but it is relative to the run's temperature, which changes from
corner to corner.

Fix: the source resistor is noiseless (``noisy=0``), and tools/noise.py adds
its noise at 290 K through the emitter transfer that the same run measures
at the band. The known-answer cases of tests/cases/noise, whose termination
sits at the deck's 27 C, read within 0.015 dB of their answers.
