========================================================
Notches beside the IF amplifier's gate and ring contacts
========================================================

The first drawn IF amplifier had 110 M2.b and 18 M1.b errors in the kit's
deck (signoff run signoff/if_amp.toml --only drc,lvs). Magic's MOS generator
draws each gate bar's Metal2 0.2 um high with a 0.23 um wide bump around
every gate contact. A 0.5 um via stack dropped between two bumps left a
0.05 um notch on each side of it. The Metal1 strap from the outer source
strip to the guard ring was 0.4 um high, so it stopped 0.05 um short of the
strap via's pad on the same strip.

Fix: every gate bar that takes a drop is covered by a 0.5 um Metal2 strip
along its whole length, which swallows the bumps, and the ring strap spans
the pads of both strap heights (1.5 um). The deck then reported no error.
