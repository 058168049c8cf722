=====================================================
LO-path bench described the schematic, not the core
=====================================================

The lo_path bench placed quadgen, balun_dac, both lo_balun and both quad
cells from their schematics, with 30 fF at lo_in and 10 fF at mid_q for the
routes. At slow, 5.2 GHz, mid codes, it read +2.98 degrees of quadrature
error at the quads where the lo_core bench on the extraction read
-1.37 degrees, and no row used it.

Fix: lo_path places the extracted lo_core with the lo_core bench's loads
and probes the core's labelled nets (arm_q, lop_i, xbi_c1 and the like). Its
sense sources sit at the core's pins, so the balun input resistance is no
longer printed. It now reads -1.37 degrees at slow, 5.2 GHz, the lo_core
bench's figure. It runs from benches/crossings.toml (``make crossings``),
and quadgen, lo_balun and balun_dac left the cell list of
signoff/iroise_quad.toml. quad stays there for the model's block runs.
