==========================================
pSD gap between npn13G2 units at 7 um pitch
==========================================

The first micromixer cell placed its npn13G2 units at a 7.0 um pitch. The
kit's cell draws pSD 3.35 um either side of the device centre, so adjacent
units left a 0.30 um gap, and the kit's deck gave 28 pSD.b errors (pSD space
at least 0.31 um) between the columns (signoff run of the micromixer cell,
--only drc,lvs). LVS matched.

Fix: the pitch is 7.1 um, which leaves 0.40 um of pSD space. The cell is
1.4 um wider.
