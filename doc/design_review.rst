=========================================
Iroise-Quad design review: cases and runs
=========================================

The plan of the macro was reviewed before any design work, and its findings
DR1 to DR19 are listed in "Design review of the Iroise-Quad plan". A second
reading of the plan and the specification raised three more cases (R1 to R3
here). The review of the first cut raised DR20 to DR26, listed in the second
round of the same document, and section 6 gives the design's answer to each.
The review of the built specification raised DR27 to DR31, answered in
section 7. This document gives, for each, the case that failed, what the design
does about it and the run or test that covers it. Runs are named by bench,
corner and netlist. "Schematic" means the xschem netlists of the leaf cells
with the hand-written SPICE levels above them, and no layout extracted.

1. Serious findings of the plan review
======================================

Each serious finding is listed with the case that failed on the plan and
where the design stands on it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - ID
     - Failing case
     - Fix in the design
     - Test or run
   * - DR1
     - The network was centred for lossless inductors. With Q = 10 the arms
       were 82.3 degrees apart at the mid code, and the slow corner fell to
       19 to 20 dB with no mismatch.
     - quadgen is centred on the inductor model with every arm load in place
       (terminations, balun inputs, varactors, wiring).
     - lo_path bench, mid-code quadrature at the three corners, section 4.1.
       Rows function_typical, function_corners and mismatch_yield_*.
   * - DR2
     - The balun's class-AB input set the network's R, which moved from 58
       to 61 ohm with LO power, 10 degrees of quadrature error.
     - Each arm ends in an rppd termination, and the balun is AC coupled to
       the arm through 0.3 pF with 5.3 kohm of base bias behind it.
     - lo_path bench, each arm's resistance from the fundamentals of its
       voltage and current at LO -3, 0 and +3 dBm, section 4.2.
   * - DR3
     - The balun code moved only R, which gave 0.3 dB at the IF against the
       ±1.5 dB rows.
     - Each balun is an emitter-coupled pair with a PTAT tail steered by the
       balun code, I against Q.
     - Rows trim_span_gain_*. lo_path bench, LO amplitude at the quads
       against balun code and LO power, section 4.3.
   * - DR4
     - Grounded-emitter HBTs sat at 1.58 to 1.80 V collector-emitter in DC.
     - Pair and cascode in the balun, current buffer Q4 in the micromixer,
       rails that track vdd and Vbe. The balun cascodes carry a bleed current
       and the vb_pair divider is stiff (design failure note "Balun pair Vce
       over 1.5 V at the fast corner").
     - Rows vce_max, vce_max_startup and the project row
       vce_max_tbus_select at every corner.
   * - DR5
     - At 5.2 GHz Q leads I at the quad outputs, so records taken before the
       IF amplifiers read with the wrong sign.
     - The irr measurement takes the band's expected sense.
     - irr cases band_5g2_phase_2 (+35.2 dB) and band_5g2_phase_2_swapped
       (-35.2 dB) in ``make test``.
   * - DR6
     - The phase trim's short side reached 12.1 degrees, 11.5 after
       re-centring, against the 12 degree row.
     - The varactor step is about 3% of C1.
     - Rows trim_span_phase_*.
   * - DR7
     - Reset selected input 0, so a bias node always sat on the test pin.
     - Select code 0 is open and seven nodes are muxed. Level shifters give
       low outputs while vdd_dig is off.
     - Project row test_bus_open_code0 (test_bus bench), section 4.4. The
       logic reset test is not built yet.
   * - DR8
     - CI time was under-counted once the trim bench and faults run.
     - The trim bench and the faults are not built yet. .ci/run prints its
       own wall time, and the README records it beside the results.
     - Covered by the later work that adds the trim bench (LO-only
       transients, one quad-law fit a corner, an AC run for the IF
       imbalance) and the faults, each landing recording its CI time.
   * - DR9
     - No configuration checked the drawn core's DRC and LVS.
     - The drawn LO core is not built yet.
     - Covered by the later work that adds signoff/lo_core.toml of kind
       analog and the layout fault aimed at its DRC or LVS. Both stand in
       signoff/pending.

2. Minor findings of the plan review
====================================

The minor findings are resolved as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - Case
     - Where the design stands
   * - DR10
     - The varactor code moved LO amplitude by about 2 dB at 5.2 GHz.
     - The limiting baluns take out most of the arm amplitude. The cross
       terms are left to the trim bench, not built yet.
   * - DR11
     - The quads' switching slope varies with LO power.
     - The LO amplitude follows the tail current. Conversion gain and image
       rejection are run at LO -3, 0 and +3 dBm in the chip bench.
   * - DR12
     - The image-rejection formula needs the I/Q amplitude ratio.
     - irr_pkg fits the amplitude ratio, and its known-imbalance cases check
       it.
   * - DR13
     - Supply current left out the LO-driven class-AB current.
     - The LO drive ends in the terminations. supply_current is measured
       with the LO at 0 dBm.
   * - DR14
     - Half a step on both codes gives 39 to 40 dB.
     - The 40 dB rows are stretch rows and need the trim bench.
   * - DR15
     - The IF amplifier input common mode is near 2 V.
     - NMOS input pair, and CMOS cross switches sized for that level.
   * - DR16
     - NMOS varactors would sit near threshold.
     - hv PMOS varactors with source and drain switched between vss and vdd.
   * - DR17
     - vdd before vdd_dig gives random codes.
     - Level shifters give low outputs while vdd_dig is off. The rst_n rule
       belongs to the test controller, not built yet.
   * - DR18
     - A start-up transient with the LO running is too long.
     - The startup bench runs with the LO off.
   * - DR19
     - The IF output at -20 dBm is 0.28 V peak differential.
     - The compression bench runs at -20 dBm on the whole macro.

3. Cases of the second review
=============================

The three cases below were found by reading the plan. Each was checked by
the shortest run that shows it, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Failing case on the plan
     - Outcome
     - Run or test
   * - R1
     - A signed gain change passes any compression, since only expansion
       could exceed the 1 dB row. The model agreement figure has the same
       hole.
     - Held for the plan. The compression post step takes the larger
       unsigned change of I and Q. The model agreement figure belongs to
       the trim bench, not built yet, and must be the larger unsigned error
       of the two bands.
     - Compression cases in ``make test`` (4 dB drop gives 4.0, 0.5 dB rise
       gives 0.5, mixed signs give the larger). compression_2g4 row,
       0.24 dB worst (slow).
   * - R2
     - Selecting a rail onto a tester cable at 0 V pulls the rail down, and
       the quads reach about 2.2 V collector-emitter.
     - Held for the plan. Each bias node reaches its transmission gate
       through 100 kohm of rppd.
     - Project row vce_max_tbus_select (tbus_select bench, every code, cable
       of 50 pF at 0 V and at vdd), 1.421 V worst (fast).
   * - R3
     - With vdd up and ibias absent, cascode bases float and Vce nears 3 V.
     - Held for the plan. vb_lo and vb_casc hang from vdd through
       resistors, vb_rf, vb_pair and vcm_if have pull-ups, and the vb_pair
       divider is stiff.
     - startup bench runs with ibias arriving 4 us after vdd and leaving
       2 us before it, judged by vce_max_startup, 1.447 V worst (fast,
       ibias early).

4. Runs of the LO path, first cut
=================================

The lo_path bench drives the LO pin through 50 ohm and a DC block into
quadgen, balun_dac, both baluns and both quads, with every code at its mid
value unless the table says otherwise. It was run as
``signoff sim signoff/iroise_quad.toml lo_path --corner C --at lo_dbm=-3,0,3``
for each corner on the schematic, on 2026-12-22, with the first cut. The
network, the baluns and the varactor banks have changed since (section 6).

4.1 Mid-code quadrature (DR1)
-----------------------------

The quadrature error is the phase between I and Q less 90 degrees, taken
from the fundamentals at the two network arms and at the two quad LO
inputs, with both codes at 8 and the LO at 0 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Arms, 2.4 GHz
     - Quads, 2.4 GHz
     - Arms, 5.2 GHz
     - Quads, 5.2 GHz
   * - slow
     - -0.19 deg
     - -1.49 deg
     - -0.53 deg
     - 0.63 deg
   * - typical
     - 3.06 deg
     - 2.01 deg
     - 0.88 deg
     - 1.60 deg
   * - fast
     - 6.92 deg
     - 6.13 deg
     - 2.72 deg
     - 3.11 deg

The plan allowed 5 degrees for the network at any corner. The arms at fast,
2.4 GHz, are 1.9 degrees over that, because cap_cmim and rppd move together
and the network is centred 3 degrees off at typical. The whole macro still
meets function_corners at fast with 24.5 dB (section 5), and the trim takes
the rest. Re-centring the network is left to the work on the trim.

4.2 Arm resistance against LO power (DR2)
-----------------------------------------

The arm resistance is the real part of the arm voltage over the arm
current, both as fundamentals, at the typical corner.

.. list-table::
   :header-rows: 1

   * - Arm
     - LO -3 dBm
     - LO 0 dBm
     - LO +3 dBm
   * - I, 2.4 GHz
     - 36.84 ohm
     - 36.85 ohm
     - 36.84 ohm
   * - Q, 2.4 GHz
     - 35.64 ohm
     - 35.64 ohm
     - 35.64 ohm
   * - I, 5.2 GHz
     - 23.85 ohm
     - 23.86 ohm
     - 23.86 ohm
   * - Q, 5.2 GHz
     - 30.86 ohm
     - 30.87 ohm
     - 30.88 ohm

The arms no longer move with LO power (0.02 ohm over 6 dB, against 3 ohm on
the plan). The slow and fast corners give the same flatness, with the I arm
at 2.4 GHz at 36.82 and 36.33 ohm. The values sit below the 76 ohm
terminations because the varactor banks and the inductor loss load the
arms, and the network is centred with them in place.

4.3 LO amplitude at the quads (DR3)
-----------------------------------

The LO amplitude is the fundamental of the differential LO at each quad,
at 2.4 GHz and the typical corner, for balun codes 1, 8 and 15.

.. list-table::
   :header-rows: 1

   * - Balun code
     - LO -3 dBm, I / Q
     - LO 0 dBm, I / Q
     - LO +3 dBm, I / Q
   * - 1
     - 77.3 / 93.2 mV
     - 82.5 / 111.9 mV
     - 85.6 / 123.6 mV
   * - 8
     - 92.6 / 83.0 mV
     - 99.4 / 98.2 mV
     - 103.3 / 107.5 mV
   * - 15
     - 107.4 / 71.9 mV
     - 116.1 / 83.9 mV
     - 120.9 / 91.0 mV

The balun code moves the I/Q amplitude ratio by +2.72 and -2.76 dB from
the mid code at LO 0 dBm (+2.63 and -2.67 dB at 5.2 GHz), so it sets the LO
amplitude as DR3 asks. The pairs do not limit fully. A 6 dB step of LO power
moves the I amplitude by 0.9 dB and the Q amplitude by 2.2 dB at the mid
code, because the Q arm drives its balun 3.8 dB less than the I arm. The
balun DAC gives the Q tail 0.85 dB more current at the mid code to centre
the ratio at 0 dBm (design failure note "I/Q gain ratio at the mid code,
fast corner").

4.4 Test bus at code 0 (DR7)
----------------------------

The test_bus bench drives the select bits through the level shifters and
holds the pin at 0 V and at 3.3 V. At code 0 no transmission gate is on at
any corner, and the current drawn from the seven bias nodes is 0.15 nA at
fast and under 0.1 pA at slow (full sign-off run, section 5).

5. Figures from the sign-off run
================================

The rows that cover the findings above gave these worst figures in the
``.ci/run`` of 2026-12-23 on a clean clone of commit 23253f5, with lo_core
simulated from its extraction in every bench that places it and the other
cells from their schematics. ``signoff run signoff/iroise_quad.toml`` ended
SIGNOFF OPEN and ``signoff run signoff/lo_core.toml`` SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Bench, corner
   * - function_typical
     - at least 22 dB
     - 48.62 dB
     - chip, typical, 5.2 GHz
   * - function_corners
     - at least 22 dB
     - 34.81 dB
     - chip, fast, 2.4 GHz
   * - function_corners_lo_m3, function_corners_lo_p3
     - at least 22 dB
     - 35.17 and 34.35 dB
     - chip, fast, 2.4 GHz, LO -3 and +3 dBm
   * - mismatch_yield_2g4, mismatch_yield_5g2
     - at least 0.95
     - 1.00 at -20 and 85 C
     - mismatch, slow
   * - trim_span_phase_2g4, trim_span_phase_5g2
     - at least 12 deg
     - 16.75 and 17.41 deg
     - trim_span, typical
   * - trim_span_gain_2g4, trim_span_gain_5g2
     - at least 1.5 dB
     - 1.84 and 1.70 dB
     - trim_span, typical
   * - vce_max
     - at most 1.5 V
     - 1.363 V
     - chip, fast, LO +3 dBm, RF -20 dBm
   * - vce_max_startup
     - at most 1.5 V
     - 1.425 V
     - startup, fast
   * - vce_max_tbus_select
     - at most 1.5 V
     - 1.397 V
     - tbus_select, fast
   * - test_bus_open_code0
     - 0
     - 0
     - test_bus, every corner
   * - compression_2g4
     - at most 1 dB
     - 0.23 dB
     - compression, slow
   * - lo_core quad_err_2g4, quad_err_5g2
     - -7 to +7 deg
     - -1.39 to 2.06 and -1.37 to 0.76 deg
     - lo_core, three corners, extracted

6. Findings on the first cut
============================

The second round of the review read the first cut's netlists and waveforms.
Each finding is listed with its failing case, its severity, the fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
   * - DR20
     - The IF records opened at 20 ns while the codes stepped at 0.5 ns,
       about 2 dB optimistic at typical, 2.4 GHz.
     - serious
     - Codes and band are DC levels in place for the operating point, and
       every IF record opens at 15 ns and ends at 65 ns (design failure
       note "IF records opened before the codes had settled").
     - Window moved one IF period later at typical, both bands, final design
       with the core extracted: phase error moves by 0.025 to 0.049 deg in
       every bench and code (limit 0.1 deg), and image rejection by at most
       0.02 dB at the code-grid edges. At the mid code, where the image
       rejection is 48 to 64 dB, it moves by 0.75 to 2.99 dB against the
       0.2 dB limit, which is listed in signoff/pending.
   * - DR21
     - The baluns did not limit, so the I/Q ratio followed the LO power and
       a perfect trim at 0 dBm left at most 29.2 dB at -3 dBm.
     - serious
     - Each balun has a pre-amplifier (Q5, Q6, 1.2 mA tail) that switches
       its pair fully at every LO level, and the DAC tails are equal at the
       mid code (design failure note "I/Q ratio at the quads following LO
       power (DR21)").
     - lo_path at LO -3, 0 and +3 dBm, three corners, both bands: the I/Q
       ratio at the quads moves by at most 0.042 dB and the quadrature by at
       most 0.42 deg (limits 0.15 dB and 1 deg). Project rows
       function_corners_lo_m3 and function_corners_lo_p3, 35.17 and
       34.35 dB worst.
   * - DR22
     - CI took 526 CPU-minutes, over 4 hours on a 2-core machine.
     - serious
     - Settled starts with shorter records, code pins of the block benches
       driven through the level shifter's output resistance, and the
       extracted core's MOS fingers merged. KLU saved 10 to 17 % but lost
       the operating point at one crossing and was taken out again.
       ``.ci/run`` prints its CPU time.
     - 248 CPU-minutes in the CI of section 5 (209 while KLU was in), still
       over the 150 that a 2-core machine needs, listed in signoff/pending
       with the attempts.
   * - DR23
     - The model-moving fault would be absorbed by the trim.
     - serious
     - The planted fault bank_b_true_code (bank B wired to the true
       varactor code in rx_core) is aimed at trim_span_phase_2g4 and
       trim_span_phase_5g2.
     - signoff sim of trim_span and trim at typical on a patched copy:
       phase reach 4.66 and 10.38 deg (limit 12), so both fault entries are
       caught. The model fitted on the faulty circuit picks varactor codes
       4 and 9 where the clean circuit gives 8 and 8, and still predicts
       48.6 and 45.6 dB after trim, which the trim rows would pass.
   * - DR24
     - The model had no term for the RF path, and would trim 5.2 GHz the
       wrong way.
     - serious
     - The model carries a per-band, code-independent I/Q offset from one
       front run through the RF stage at the mid code (model_fit.py, run
       front), on top of the LO-only code grid.
     - trim bench, three corners, core extracted: the codes that the model
       picks give at least 30 dB on transistors in both bands at every
       corner (section 6.3). At typical the LO-only quadrature error at the
       mid code is 0.09 and -0.42 deg against 0.06 and -0.46 deg of IF phase
       error from the front run, so on the repaired design the offset is
       small.
   * - DR25
     - Drawing lo_core would break the benches that place its children.
     - minor
     - lo_core's children stay listed with their schematics. lo_path and
       noise place them and say so, and every other bench names its
       netlist in its header.
     - Every bench printed its figures in the CI of section 5.
   * - DR26
     - Image rejection was not converged in the time step, about 2.5 dB
       high at 5.2 GHz.
     - serious
     - Maximum step of 5 ps at 2.4 GHz and 2.5 ps at 5.2 GHz with
       trapezoidal integration in the IF-record benches (design failure
       note "Gear integration left the 5.2 GHz phase unconverged").
     - Step halved at typical, both bands, final design with the core
       extracted: phase error moves by 0.004 to 0.069 deg in every bench
       and code (limit 0.1 deg).

6.1 LO path of the repaired design
----------------------------------

The lo_path bench on the schematics of the repaired cells, with both codes
at 8, gives the figures below (``signoff sim signoff/iroise_quad.toml lo_path
--corner C --at lo_dbm=-3,0,3``). The quadrature error is taken at the quad
LO inputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - quad_err at -3 / 0 / +3 dBm, 2.4 GHz
     - quad_err at -3 / 0 / +3 dBm, 5.2 GHz
     - amp_ratio spread, 2.4 / 5.2 GHz
   * - typical
     - 0.11 / 0.09 / 0.08 deg
     - 2.00 / 1.85 / 1.69 deg
     - 0.001 / 0.020 dB
   * - slow
     - -1.36 / -1.58 / -1.71 deg
     - 3.21 / 2.98 / 2.79 deg
     - 0.040 / 0.027 dB
   * - fast
     - 2.10 / 2.21 / 2.33 deg
     - 1.04 / 0.98 / 0.90 deg
     - 0.042 / 0.010 dB

The lo_path bench alone adds 30 fF at lo_in and 10 fF between L2 and mid_q
for the pad and inductor routes, which puts its 5.2 GHz figures about
2 degrees above the lo_core bench on the extracted core. The network and the
varactors were centred on the extraction (design failure notes "Network
moved by the multi-finger varactor bits" and "Network off centre on the
drawn wiring").

6.2 Cases met while drawing the core
------------------------------------

Two cases came up on the drawn core that the review did not name.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Outcome
     - Run
   * - Magic writes every MOS finger as its own device. The kit's hv PMOS
       card gives each device the gate, well and bulk resistance of one
       finger, whatever its finger count, so the varactors read finger by
       finger lose less than as one device of ng fingers. The 5.2 GHz
       quadrature read 43 to 44 deg, and the extracted core simulated six
       times slower than its schematic.
     - serious
     - tools/reduce_mos.py merges each instance's fingers back into one
       device with the drawn junctions summed, and that netlist is the one
       signed off and simulated.
     - lo_core bench on the merged extraction: 10.1 to 11.5 deg before the
       re-centring, within -1.4 to 2.1 deg after it; 14.5 against 56 CPU
       seconds.
   * - The kit's Magic rules put the gate-poly-to-well coefficient on every
       poly shape, transistor gates included, so about 29 fF on lo_in and
       arm_i and 18 fF on mid_q and arm_q is counted in the device model
       and in the extraction alike.
     - minor
     - The network is centred on the extraction as signed off. Without that
       term the 5.2 GHz quadrature would read -4.1 to -6.6 deg, inside the
       row's 7 deg and within the trim's reach.
     - lo_core bench on a copy of the extraction with the term removed,
       three corners.

6.3 Model and trim bench
------------------------

The trim bench fits the model at each corner, takes the codes of its trim
search and simulates the whole macro at those codes with the LO core
extracted. The table compares the model with the transistors at the chosen
codes (trim bench in the CI of commit ab976aa, LO 0 dBm, RF -40 dBm).

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 18 18 18 18

   * - Corner
     - Band
     - Codes
     - Phase error, model / transistors
     - Image rejection, model / transistors
     - Conversion gain, model / transistors
     - Mid-code rejection, model
   * - typical
     - 2.4 GHz
     - 8/8
     - 0.06 / 0.08 deg
     - 64.4 / 63.2 dB
     - 17.52 / 17.57 dB
     - 64.4 dB
   * - typical
     - 5.2 GHz
     - 8/8
     - 0.46 / 0.42 deg
     - 47.9 / 48.6 dB
     - 17.50 / 17.54 dB
     - 47.9 dB
   * - slow
     - 2.4 GHz
     - 9/8
     - 0.59 / 0.90 deg
     - 45.6 / 42.0 dB
     - 17.66 / 17.70 dB
     - 37.2 dB
   * - slow
     - 5.2 GHz
     - 7/8
     - -1.35 / 0.02 deg
     - 38.6 / 69.4 dB
     - 17.65 / 17.69 dB
     - 38.0 dB
   * - fast
     - 2.4 GHz
     - 7/8
     - -0.50 / 0.06 deg
     - 46.9 / 59.2 dB
     - 17.15 / 17.21 dB
     - 34.8 dB
   * - fast
     - 5.2 GHz
     - 8/8
     - -0.67 / -0.71 deg
     - 44.7 / 44.1 dB
     - 17.11 / 17.17 dB
     - 44.7 dB

Every corner keeps at least 42.0 dB after trim on transistors, and the
conversion gain agrees within 0.06 dB. The largest phase difference, 1.4 deg
at slow and 5.2 GHz, sits at varactor code 7, where the quadratic through
the nodes 0, 8 and 15 smooths over the binary bank's carry into its top
bit. LO-only runs of codes 6, 7, 9 and 10 at the slow and fast corners
(private copies of benches/model/lo_grid.sp) put the quadrature error 0.3
to 1.5 deg from the interpolation, 1.4 and 1.5 deg at code 7 and 5.2 GHz.
The search still picked the code that the LO-only runs show as best there
(0.002 deg at code 7 against -1.37 deg at code 8), so the error did not
cost rejection. It is stated in the model's file and the datasheet.

With the codes chosen at 0 dBm, the model gives at least 37.6 dB at LO -3
and +3 dBm at every corner (project row irr_after_trim_lo_pm3, slow,
5.2 GHz, -3 dBm). The trim-check run of benches/model.toml simulated that
worst case on transistors once (section 6.4).

The block runs of the fit were checked once for their step and window at
typical on the mid code and code 15: halving the 80-points-a-period step
moved the LO quadrature error by 0.07 deg at most, and a window 5 ns later
by 0.01 deg. The trim deck itself was checked at slow with the chosen
codes: a window one IF period later moved its phase error by 0.027 and
0.035 deg and a halved step by 0.008 and 0.044 deg, within 0.1 deg. Its
image rejection moved by 0.27 dB at 2.4 GHz (42.0 dB), over the 0.2 dB of
DR20, which stands with the mid-code case in signoff/pending.

6.4 Worst LO power on transistors
---------------------------------

The model's lowest rejection after trim at LO -3 and +3 dBm lies at the slow
corner and -3 dBm (37.6 dB at 5.2 GHz, 42.7 dB at 2.4 GHz, codes chosen at
0 dBm). ``make trim-check`` ran the trim deck there once on transistors with
the LO core extracted (benches/model.toml, bench trim_check, 2026-12-23):
64.96 dB at 5.2 GHz and 40.51 dB at 2.4 GHz, with phase errors of 0.03 and
1.07 deg. The model is pessimistic at 5.2 GHz for the reason of section 6.3
and within 2.2 dB at 2.4 GHz.

7. Findings on the built specification
======================================

The third round of the review read the project after every row had been
signed off, and reran the CI from a clean clone on another machine. Each
finding is listed with its failing case, its severity, the fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
   * - DR27
     - No run trimmed a die with mismatch. The trim search picked the mid
       code at typical and moved the varactor code one step at slow and
       fast, so the rows after trim were met on nominal parts.
     - serious
     - The mismatch bench runs the tester's procedure on each of its 40
       samples at the slow corner and both temperature ends: a record at
       the mid code, codes picked from a slow-corner table of every code of
       both DACs, a record at the picked codes and at most one refinement
       (tools/trim_pick.py, benches/trim_steps.slow.txt). The IF
       amplifiers' own I/Q match has a bench of its own. Every code of both
       DACs was swept once at typical.
     - Project row irr_after_production_trim: 38.16 dB worst after trim
       against 30 dB, from 25.41 dB worst before (mismatch, slow, 80
       samples, core extracted). Project row if_match_irr: 41.96 dB worst
       against 40 dB (if_match, slow, 80 samples, schematic). Code sweep:
       the 5.2 GHz varactor code steps back 0.50 deg from code 3 to 4
       (design failure note "Varactor code steps backwards at 5.2 GHz"),
       listed in signoff/pending. Picker cases in ``make test``.
   * - DR28
     - The noise estimate printed one figure for both bands, took the RF
       stage at the IF, froze the quads at 80 mV of LO and counted source
       noise folded from the LO harmonics as signal.
     - minor
     - The quad bases are held at 16 instants of the corner's measured LO
       waveform, the RF stage's noise is taken at its band, and the source
       share comes from the measured first-harmonic conversion gain of
       that band and corner (design failure note "Noise estimate read the RF stage at
       the IF"). The source resistor's own temperature setting read
       317 K in ``.noise``, so its 290 K noise is added in the post step.
     - noise, three corners, core extracted: 17.67 to 19.12 dB at
       2.4 GHz and 17.94 to 19.11 dB at 5.2 GHz, still over the 12 dB
       stretch limit. Known-answer mixers read within 0.02 dB of their
       analytic noise figures (``make test``).
   * - DR29
     - The datasheet gave the LO input as 50 ohm, where the extracted core
       reads 44.6-j23.3 ohm at 2.4 GHz and 29.8-j7.7 ohm at 5.2 GHz at the
       mid code.
     - minor
     - The ports bench prints the LO and RF input impedance and return
       loss at varactor codes 0, 8 and 15, both bands, every corner. The
       datasheet states the LO figures as measured.
     - Project row rf_return_loss: 24.27 dB worst against 10 dB (ports,
       slow, whole macro, core extracted). LO return loss 7.3 to 15.0 dB
       over codes, bands and corners (datasheet section 3.1).
   * - DR30
     - The chip bench at slow, LO -3 dBm, ran past its 20-minute limit on
       a loaded machine.
     - serious
     - KLU in every transient bench, with gmin stepping in steps of 3
       because the default steps of 10 lost the operating point at ff,
       2.7 V, 85 C and once at slow (design failure note "Operating point
       lost with KLU at ff, 2.7 V"). IF records at 42 and 58 points a LO
       period (10 and 3.333 ps; trim_span keeps 2.5 ps at 5.2 GHz), each
       checked once for a halved step and a later window. The model's
       front run has a deck of its own. Every bench's limit is about 7.5
       times its longest measured wall time for one run: three times, and
       2.5 times again for a slower machine.
     - chip at slow: 243 CPU-s and 261 s of wall time a run with five to
       seven other runs on the machine (388 CPU-s before), and at most
       291 s a run in the CI of section 7.1, limit 40 minutes. The CPU time of the whole CI is in section 7.1.
   * - DR31
     - lo_path and noise placed lo_core's children from their schematics,
       so lo_path read +2.98 deg at slow, 5.2 GHz where the drawn core
       reads -1.37 deg.
     - minor
     - Both benches place the extracted lo_core and probe its labelled
       nets. lo_path has no row, so it left signoff/iroise_quad.toml and
       runs with the crossings (design failure note "LO-path bench described the
       schematic, not the core"). if_loop now breaks its loops with Tian's probe, so the
       feedback network keeps its load (design failure note "IF loop break
       dropped the feedback network's load").
     - lo_path, slow, 5.2 GHz, core extracted: -1.37 deg, the lo_core
       bench's figure. if_loop, three corners, schematic: 61.89 deg worst
       (fast, differential) against 62.12 deg with the old break; the
       planted Miller-capacitor fault still reads 40.55 deg.

7.1 CI cost with the production trim
------------------------------------

``.ci/run`` on a clean clone of commit 2a308cb (2026-12-23, 8 cores, an
empty HOME and a copy of the shared documents beside it) exited 0 after
2064 s of wall time and 225 CPU-minutes, and both configurations ended
SIGNOFF PASS. A second clean-clone run, of commit b310f4d (documents and
limits only after 2a308cb), took 2199 s and 242 CPU-minutes with the same
values. Every bench but mismatch came down from about 149 to 94
CPU-minutes through KLU and the coarser IF-record steps of DR30. The 80
mismatch runs take about 131 CPU-minutes, because each now carries a
trimmed record a band on top of the yield rows' record, and the noise,
port and IF-match benches add about 13. The total misses both the 150
CPU-minutes that keep CI within 120 minutes on two cores and the 200 that
would keep it within 100 minutes. The production trim was kept, and the
item stands in signoff/pending with its attempts.

8. Findings on the drawn leaf cells
===================================

With every leaf cell but quad drawn (quad is drawn inside lo_core, and only
the model's block runs place it alone), each cell was signed off alone and
every bench moved onto the extractions. The findings are listed below with
their failing case, severity, fix and the run that covers them. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
   * - DL1
     - The extractions made every whole-macro bench dearer. With the five
       leaf cells extracted as Magic writes them, the macro held 2675
       wiring capacitors and 3786 equations against 617 and 3339 with
       their schematics, and one chip run at typical took about 13 % more
       CPU time, a mismatch sample about 6 %. Long rppd drawn as chained
       segments brought the kit model's internal and thermal nodes once a
       segment (207 equations in the bias cell, 104 in the two IF
       amplifiers), every resistor body was left as a floating net with
       its own capacitors, and the test bus alone brought 502 capacitors.
       Drawing micromixer's Q1 and Q2 as eight Nx=1 units in the schematic
       as well added 126 equations.
     - serious
     - Series segments are merged back into the schematic's resistor
       (tools/merge_series.py). In the leaf cells each floating resistor
       body is eliminated exactly and couplings under 1 fF are moved to
       vss on both nets (tools/ground_caps.py), so every net keeps its
       capacitance. lo_core keeps its capacitors as extracted. Q1 and Q2
       stay one Nx=8 device each in the schematic, which lvs matches to
       the eight drawn units (design failure note "CPU time of the macro
       with the test bus drawn").
     - First 8 ns of the chip deck at typical: 16.6 s of CPU time against
       16.2 s with the schematic cells of commit fea8a4c and 19.1 s with
       couplings under 0.1 fF grounded. Merge cases in ``make test``. CPU
       time of the CI in section 8.2.
   * - DL2
     - The first micromixer routes skewed the Q output current 0.044 deg
       behind the I current at 5.2 GHz and took 1 dB of image rejection
       at the mid code.
     - minor
     - The two output rows cross in opposite senses, and rf_int and vb_rf
       cross the I and Q buses alike (design failure note "I/Q skew from
       the first micromixer output routes").
     - micromixer bench: -0.003 to -0.005 deg of I/Q phase at 5.2 GHz over
       the corners.
   * - DL3
     - The first drawn IF amplifier missed lvs, because integer division
       in the script put the gate drops of every 5 um finger 0.5 um off
       their bars. The first level shifter, bias cell and test bus met lvs
       but missed the kit's metal rules next to the generator's smallest
       devices, and the first micromixer pitch missed pSD.b.
     - minor
     - Fixed in the scripts (design failure notes "IF amplifier gate drops
       off their gate bars", "Metal rules at the level shifter's smallest
       devices", "pSD gap between npn13G2 units at 7 um pitch").
     - signoff run of each cell's configuration: zero DRC errors and an
       lvs match.
   * - DL4
     - The planted Miller-capacitor fault patched the schematic alone, so
       once the IF amplifier was simulated from its extraction the fault
       no longer reached the simulation.
     - serious
     - The patch makes the same slip in the schematic and the layout
       script, so lvs still matches and the extracted amplifier carries
       it. Its build redraws and re-extracts the cells.
     - Fault miller_cap_wrong_node in signoff/iroise_quad.toml, caught by
       if_phase_margin.

8.1 What extraction moved
-------------------------

The table compares the rows of the last landing (commit fea8a4c, with
lo_core extracted and the other cells from their schematics with estimated
wire loads) with the figures of the CI run of section 8.2, where every
drawn cell is simulated from its reduced extraction. Each figure is the
worst over the corners that the row names.

FIGURES_TABLE

8.2 CI cost with every cell drawn
---------------------------------

CI_TEXT
