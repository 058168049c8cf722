============================
Iroise-Quad corner crossings
============================

The three sign-off corners move process, supply, temperature, passives and
HBTs together. The crossings below take the pairs that the specification's
ranges allow to move apart, and each block's shortest bench was run once at
each of them with ``make crossings``, outside CI. The corners are defined in
benches/crossings.toml, which adds them to signoff/iroise_quad.toml. Every
run is of 2026-12-23, with lo_core simulated from its extraction wherever a
bench places it and every other cell from its schematic.

1. Crossing corners
===================

The four crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - MOS and HBT
     - Resistors and capacitors
     - vdd
     - vdd_dig
     - Temperature
   * - slow_cold_high
     - ss, wcs
     - wcs
     - 3.3 V
     - 1.08 V
     - -20 C
   * - fast_hot_low
     - ff, bcs
     - bcs
     - 2.7 V
     - 1.32 V
     - 85 C
   * - slow_bcs_passives
     - ss, wcs
     - bcs
     - 2.7 V
     - 1.08 V
     - -20 C
   * - fast_wcs_passives
     - ff, bcs
     - wcs
     - 3.3 V
     - 1.32 V
     - 85 C

slow_cold_high also holds the level shifters at vdd_dig 1.08 V with vdd at
3.3 V, where their low-voltage input has the least drive against the widest
output swing.

2. Results
==========

The table gives, for each block, the bench that was run, the worst figure
over the four crossings and the crossing that gave it. A limit in brackets
belongs to a row that the specification sets at the typical corner alone, so
it is given for comparison and does not bind at a crossing.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 18 12 8

   * - Block
     - Bench
     - Figure
     - Worst, crossing
     - Limit
     - Met
   * - if_amp
     - if_loop
     - phase margin, differential and common mode
     - 61.8 deg, slow_bcs_passives
     - at least 55 deg
     - yes
   * - level_shifter, test_bus
     - test_bus
     - gates on at select code 0
     - 0 at every crossing
     - 0
     - yes
   * - level_shifter, test_bus
     - test_bus
     - leakage into the pin at code 0
     - 0.164 nA, fast_hot_low
     -
     -
   * - bias and the whole macro
     - startup
     - settling after the supply ramp
     - 1.005 us, fast_wcs_passives
     - at most 10 us
     - yes
   * - bias and the whole macro
     - startup
     - largest npn13G2 Vce during power-up
     - 1.432 V, fast_wcs_passives
     - at most 1.5 V
     - yes
   * - quadgen, lo_balun, balun_dac, quad
     - lo_path
     - quadrature error at the quads, mid code, LO 0 dBm, 2.4 / 5.2 GHz
     - 3.61 deg, slow_bcs_passives / -1.07 deg, slow_cold_high
     - -7 to +7 deg (lo_core row)
     - yes
   * - quadgen, lo_balun, balun_dac, quad
     - lo_path
     - I/Q amplitude ratio at the quads, 2.4 / 5.2 GHz
     - -0.037 dB, fast_wcs_passives / 0.019 dB, fast_wcs_passives
     -
     -
   * - quadgen, lo_balun, balun_dac, quad
     - lo_path
     - varactor trim, short side, 2.4 / 5.2 GHz
     - 15.2 deg, slow_cold_high / 12.0 deg, fast_wcs_passives
     - (at least 12 deg)
     - (no)
   * - quadgen, lo_balun, balun_dac, quad
     - lo_path
     - balun code reach at the quads, each way
     - 2.60 dB, slow_cold_high, 5.2 GHz
     -
     -
   * - quadgen, lo_balun, balun_dac, quad
     - lo_path
     - largest npn13G2 Vce, DC / LO 0 dBm
     - 1.139 V / 1.233 V, slow_cold_high
     - at most 1.5 V
     - yes
   * - micromixer with the LO path
     - mismatch, no mismatch
     - image rejection at the quads, mid code, 2.4 / 5.2 GHz
     - 30.1 dB, slow_bcs_passives / 39.4 dB, slow_cold_high
     - at least 22 dB
     - yes
   * - whole macro
     - chip
     - image rejection at the mid code, LO -3, 0 and +3 dBm
     - 29.65 dB, slow_bcs_passives, LO +3 dBm, 2.4 GHz
     - at least 22 dB
     - yes
   * - whole macro
     - chip
     - conversion gain, LO -3 dBm, 2.4 / 5.2 GHz
     - 15.41 / 15.38 dB, slow_bcs_passives
     - at least 10 dB
     - yes
   * - whole macro
     - chip
     - largest npn13G2 Vce, LO +3 dBm, RF -20 dBm
     - 1.355 V, fast_wcs_passives
     - at most 1.5 V
     - yes
   * - whole macro
     - chip
     - supply current, LO 0 dBm
     - 13.35 mA, fast_wcs_passives
     - (at most 21 mA)
     - (yes)

3. Findings
===========

The lo_path rows were run again with lo_path placing the extracted lo_core
(``signoff sim benches/crossings.toml lo_path`` at each crossing,
2026-12-23), because its earlier runs placed lo_core's children from their
schematics. The other rows come from the earlier runs, made before the
benches took KLU and their present time steps, and were not run again.

The varactor trim's short side at 5.2 GHz falls to 11.96 and 12.34 deg at the
quads at fast_wcs_passives and slow_cold_high, the two crossings that put
wcs passives with vdd at 3.3 V on the varactor switches. The trim-span rows are set at the typical corner,
where the same side reaches 14.3 deg at the quad LO inputs (lo_path bench)
and 17.41 deg at the quad outputs (trim_span bench, IF record of the quads
into the IF amplifiers' input loads), so no row is missed. The long side reaches 25.3 deg
or more at both.

The startup and chip benches first failed their operating points at
fast_hot_low. The cause was the KLU solver, not the circuit, and every bench
now runs with the default solver (design failure note "Operating point lost
with KLU at ff, 2.7 V"). The figures above come from the reruns.
