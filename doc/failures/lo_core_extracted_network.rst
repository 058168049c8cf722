=========================================
Network off centre on the drawn wiring
=========================================

With the varactor fingers merged back by tools/reduce_mos.py, the drawn core
passed drc and lvs, but its quadrature at 5.2 GHz stayed outside the row.
``signoff run signoff/lo_core.toml`` (lo_core bench, extracted netlist, mid
codes, LO 0 dBm) gave the figures below with the network centred on the
schematic (C1 25.48u, C2 13.66u, RTI 3.65u, RTQ 6.28u).

.. list-table::
   :header-rows: 1

   * - Corner
     - quad_err_2g4_deg
     - quad_err_5g2_deg
   * - typical
     - 0.04
     - 10.97
   * - slow
     - -3.18
     - 10.12
   * - fast
     - 3.71
     - 11.46

Cause: the schematic did not carry the drawn loading of the network. The
extraction puts 65 to 107 fF on each of lo_in, arm_i, mid_q and arm_q, of
which 41 to 53 fF goes to vdd, against the 20 fF that the schematic placed
on each arm. Private copies of the same bench at typical, on the extracted
netlist, split the 11 degrees at 5.2 GHz.

.. list-table::
   :header-rows: 1

   * - Extracted netlist, typical
     - quad_err_2g4_deg
     - quad_err_5g2_deg
   * - as extracted
     - 0.04
     - 10.97
   * - without the loads to vdd on the four nets
     - 0.78
     - 1.77
   * - without every wiring capacitor on the four nets
     - 1.14
     - -1.45

Two smaller differences sat in the varactor devices. The pair midpoints
carry more junction than the kit estimates from w and ng (bit 3 of bank A
has 91 pm2 and 622 um against 73 pm2 and 409 um). The extracted devices
also run with pre_layout=0, which removes the model's own estimate of gate
fringe and overlap, because the extraction supplies the drawn one. An AC
run of quadgen alone with the final sizes (typical, mid codes, each arm
loaded with 150 fF and 2 kohm) gave 1.87 and 7.73 deg at 2.4 and 5.2 GHz for the extracted cell,
0.75 and 9.45 deg for the schematic with the drawn junctions and wiring
but pre_layout=1, and 1.70 and 7.90 deg with pre_layout=0.

Fix: the schematic now carries the drawn core, and the network was
re-centred on the extraction. In xschem/quadgen.sch every varactor has the
junction area and perimeter of its drawn midpoint, split evenly over the
pair, and pre_layout=0. The wiring is 30 cparasitic instances with the
extracted values, which are listed below. The couplings between the varactor
midpoints (up to 5 fF) are left out.

.. list-table::
   :header-rows: 1

   * - Net
     - To vdd and vss
     - To the midpoints, bits 0 to 3
   * - lo_in
     - 63 fF
     - 1.43 / 2.81 / 4.96 / 9.53 fF
   * - arm_i
     - 88 fF
     - 1.47 / 2.40 / 4.72 / 9.34 fF
   * - mid_q
     - 51 fF
     - 0.99 / 2.17 / 3.73 / 7.13 fF
   * - arm_q
     - 66 fF
     - 0.89 / 1.79 / 3.53 / 6.98 fF
   * - sa0 to sa3
     - 9.3 / 10.9 / 12.1 / 15.5 fF
     -
   * - sb0 to sb3
     - 6.9 / 8.6 / 9.8 / 13.2 fF
     -

A further 2.8 fF lies across C1 and 1.5 fF across C2. Lumping the
gate-to-midpoint couplings to ground instead moved 5.2 GHz by 2.6 degrees
(extracted netlist, typical), so they are kept as drawn.

C1, C2, RTI and RTQ were re-centred on the extracted netlist at typical,
from one-step sensitivities of both bands and of the arm amplitude ratio,
followed by Newton steps. The solutions differ mainly in the short side of
the varactor trim at 5.2 GHz, which the table gives with the corners (same
bench, private copies of the extracted netlist with the four sizes edited,
LO 0 dBm, trim from code 8 to codes 15 and 1).

.. list-table::
   :header-rows: 1

   * - C1, C2, RTI, RTQ
     - typical 2.4 / 5.2 GHz
     - slow
     - fast
     - trim 5.2 GHz, code 15 / 1
   * - 30.34u, 12.88u, 5.50u, 7.77u
     - 0.23 / -0.08 deg
     - -1.40 / -1.01 deg
     - 2.13 / 0.94 deg
     - -24.0 / 12.0 deg
   * - 30.00u, 11.58u, 4.76u, 9.20u
     - 1.00 / -0.42 deg
     - -0.62 / -1.46 deg
     - 2.90 / 0.72 deg
     - -29.6 / 14.3 deg
   * - 30.00u, 11.58u, 4.76u, 9.60u (chosen)
     - 0.06 / -0.21 deg
     - -1.53 / -1.22 deg
     - 1.95 / 0.93 deg
     - -29.5 / 14.3 deg

The chosen sizes are C1 30.0u and C2 11.58u square, RTI 4.76u (about
65 ohm) and RTQ 9.6u (about 128 ohm), both 20u wide. They are set in the
schematic and in the layout variables (c1_um, c2_um, rti_l, rtq_l). The
varactor units, guard rings and gate bars are unchanged. The core grows from
118779 to 120750 um2.

After ``make netlists layout extract``, ``signoff run signoff/lo_core.toml``
ends SIGNOFF PASS, with drc, lvs and both rows met at every corner. The
schematic column comes from the same bench run on the xschem netlists of
the four children with their wire loads, in a private copy, because the
schematic view of signoff/lo_core.toml is the lvs netlist, from which the
wire loads are removed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, 2.4 / 5.2 GHz
     - Schematic, 2.4 / 5.2 GHz
   * - typical
     - 0.19 / -0.36 deg
     - 0.01 / -0.37 deg
   * - slow
     - -1.39 / -1.37 deg
     - -1.62 / 0.58 deg
   * - fast
     - 2.06 / 0.76 deg
     - 2.08 / -1.06 deg

At slow and fast the two differ at 5.2 GHz because the kit's cparasitic
follows the capacitor corner (1.1 at slow, 0.9 at fast), while the
extracted wiring is nominal at every corner.

Part of the extracted load to vdd is not wiring. The kit's Magic rules apply
the gate-poly-to-well coefficient (87.4 aF/um2) to every poly shape,
transistor gates included, so each varactor gate area also appears as a
capacitor to the well, which the device model already holds. The difference
between lo_in and mid_q (10.3 fF for 120 um2 of gate) matches that
coefficient. This term is about 29 fF on lo_in and arm_i and 18 fF on mid_q
and arm_q. With it removed from the extracted netlist, the same bench reads
0.12 / -5.42 deg at typical, -1.61 / -6.58 deg at slow and 2.13 / -4.11 deg
at fast (2.4 / 5.2 GHz), so the centring at 5.2 GHz holds only as long as
the extraction keeps this term.

The lo_path bench (schematic netlists, mid code) gives the figures below.
Its 5.2 GHz figures sit about 2 degrees above the lo_core bench, because
lo_path alone adds 30 fF at lo_in and 10 fF between L2 and mid_q for the pad
and inductor routes.

.. list-table::
   :header-rows: 1

   * - Corner
     - quad_err at -3 / 0 / +3 dBm, 2.4 GHz
     - quad_err at -3 / 0 / +3 dBm, 5.2 GHz
     - amp_ratio spread 2.4 / 5.2 GHz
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

At typical and LO 0 dBm the varactor trim reaches 16.8 and -17.3 deg at
2.4 GHz and -28.7 and 13.9 deg at 5.2 GHz, and the balun code 2.87 and
-2.87 dB at 2.4 GHz and 2.77 and -2.77 dB at 5.2 GHz. The LO input reads
42.9-24.4j ohm at 2.4 GHz and 29.7-8.4j ohm at 5.2 GHz, against 40.7-12.5j
and 33.5-9.0j ohm before.
