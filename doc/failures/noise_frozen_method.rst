=================================================
Noise estimate read the RF stage at the IF
=================================================

The noise bench printed one number under both band names (21.26, 20.20 and
22.53 dB at typical, slow and fast). It ran .noise at 20 MHz behind a 100 nF
block, so the RF stage's noise and gain were those at the IF. It froze the
quads at 80 mV of LO where the design delivers 90 to 119 mV, placed the quads
from their schematics with the bases forced by ideal sources, and took the
source's share as the phase average of the squared transfer, which counts the
source's noise folded from every LO harmonic as signal.

Fix: benches/noise.sp places the extracted lo_core and, for each band, takes
the quad bases at 16 instants of an LO-only transient, the first-harmonic
gain from zero-IF transients, and holds each instant with DC currents into
the bases. The emitter-current path is taken at the band, and the source's
share is both sidebands at the first-harmonic gain. The harmonics that the
old share counted are worth 0.37 to 0.67 dB at typical. Three known-answer
mixers (tests/cases/noise) read within 0.015 dB, one of them with a third
harmonic in its switching law.

The estimate now reads as in the table below (noise bench, ``signoff sim
signoff/iroise_quad.toml noise --corner C``, lo_core extracted, bias,
micromixer and if_amp from their schematics), worst of the I and Q outputs.

========  ===========  ===========  ========================
Corner    2.4 GHz      5.2 GHz      I-quad LO, 2.4 / 5.2 GHz
========  ===========  ===========  ========================
typical   18.24 dB     18.40 dB     100.8 / 103.2 mV
slow      17.67 dB     17.94 dB     88.9 / 91.6 mV
fast      19.12 dB     19.11 dB     112.5 / 114.3 mV
========  ===========  ===========  ========================
