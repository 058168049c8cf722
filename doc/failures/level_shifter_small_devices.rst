===================================================
Metal rules at the level shifter's smallest devices
===================================================

The first complete draw of the level shifter matched its schematic in lvs,
but the kit's deck gave 41 errors (signoff run
signoff/level_shifter.toml --only drc,lvs):

=========  ======  ==========================================================
Rule       Count   Place
=========  ======  ==========================================================
M2.b       32      gate cuts 0.15 um from the generator's source and drain
                   Metal2, which runs almost the full strip
M1.e       5       the 1 um vdd rail laid over the PMOS rings' top lines,
                   0.21 um from the gate bars inside
M1.d       4       the unused gate bars of the 0.5 um devices and the
                   0.16 um source and drain pads of MPD (w = 0.3 um)
=========  ======  ==========================================================

Cause: the generator's own vias and bars are sized for a device alone, and
the script's cuts, rails and bars were placed as if they had room to spare.

Fix: every device but MPD has bare strips and takes one minimum cut at the
strip's middle, so the only Metal2 near a gate bar is a 0.2 um stub. Each
ring joins its rail through two short Metal1 straps at its sides, and every
gate bar, used or not, gets a 0.5 um Metal1 pad. MPD keeps the generator's
vias, with its pads widened inward over the gate. The next run showed 13
M2.c1 errors, where the 0.2 um Metal2 over a gate cut ended flush with the
cut, and the gate cut's Metal2 now reaches 0.15 um each way. The same
procedures drew the bias cell and the test bus with no DRC error at the
first run.
