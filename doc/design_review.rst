=======================================
Iroise-Quad design review: cases and runs
=======================================

The plan of the macro was reviewed before any design work, and its findings
DR1 to DR19 are listed in "Design review of the Iroise-Quad plan". A second
reading of the plan and the specification raised three more cases (R1 to R3
here). This document gives, for each, the case that failed, what the design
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
     - lo_path bench, mid-code quadrature at the three corners, section 5.1.
       Rows function_typical, function_corners and mismatch_yield_*.
   * - DR2
     - The balun's class-AB input set the network's R, which moved from 58
       to 61 ohm with LO power, 10 degrees of quadrature error.
     - Each arm ends in an rppd termination, and the balun is AC coupled to
       the arm through 0.3 pF with 5.3 kohm of base bias behind it.
     - lo_path bench, each arm's resistance from the fundamentals of its
       voltage and current at LO -3, 0 and +3 dBm, section 5.2.
   * - DR3
     - The balun code moved only R, which gave 0.3 dB at the IF against the
       ±1.5 dB rows.
     - Each balun is an emitter-coupled pair with a PTAT tail steered by the
       balun code, I against Q.
     - Rows trim_span_gain_*. lo_path bench, LO amplitude at the quads
       against balun code and LO power, section 5.3.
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
     - Project row test_bus_open_code0 (test_bus bench), section 5.4. The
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
       RESULT_R1.
   * - R2
     - Selecting a rail onto a tester cable at 0 V pulls the rail down, and
       the quads reach about 2.2 V collector-emitter.
     - Held for the plan. Each bias node reaches its transmission gate
       through 100 kohm of rppd.
     - Project row vce_max_tbus_select (tbus_select bench, every code, cable
       of 50 pF at 0 V and at vdd), RESULT_R2.
   * - R3
     - With vdd up and ibias absent, cascode bases float and Vce nears 3 V.
     - Held for the plan. vb_lo and vb_casc hang from vdd through
       resistors, vb_rf, vb_pair and vcm_if have pull-ups, and the vb_pair
       divider is stiff.
     - startup bench runs with ibias arriving 4 us after vdd and leaving
       2 us before it, judged by vce_max_startup, RESULT_R3.

4. Runs of the LO path
======================

The lo_path bench drives the LO pin through 50 ohm and a DC block into
quadgen, balun_dac, both baluns and both quads, with every code at its mid
value unless the table says otherwise. It was run as
``signoff sim signoff/iroise_quad.toml lo_path --corner C --at lo_dbm=-3,0,3``
for each corner on the schematic, on LO_RUN_DATE.

LO_TABLES
