==========================================
Layout rebuild picked up stale Magic cells
==========================================

The second build of the drawn core lost both capacitors and all four
resistors of the quad in LVS (0 cap_cmim and 0 rppd in the layout against 2
and 4 in the schematic). The first run had saved quad.mag in build/layout,
and the second run's load of the quad read that file back. It named
generator cells that were never saved, so they came back empty.

Fix: the Magic script writes only the GDS and saves no .mag, and the make
rule deletes any .mag in build/layout before Magic starts. Every build now
draws each cell from the script alone.
