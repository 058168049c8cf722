====================================================
EXTBlock too tight around Magic's rppd contact heads
====================================================

Magic writes rppd without the EXTBlock layer, so layout/extblock.py adds it
to every rppd cell of the drawn core's GDS. The first version drew it 0.1 um
past the resistor body and poly heads. The kit's KLayout deck then reported
8 Rppd.d errors (EXTBlock enclosure of GatPoly under 0.18 um) at the quad's
bias resistors (signoff run of the quad cell alone, --only drc).

Fix: the margin is 0.18 um. It still stays inside the Activ of the
resistor's guard ring, and every rppd cell of the core now passes drc and
lvs (signoff run signoff/lo_core.toml).
