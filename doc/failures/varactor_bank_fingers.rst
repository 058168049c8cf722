===============================================
Network moved by the multi-finger varactor bits
===============================================

The varactor banks were repacked to cut simulation cost, each bit one
sg13_hv_pmos pair of 4·2^k fingers (w = 11u·2^k in bank A, 7u·2^k in bank B)
in place of 2^k separate units. The lo_path bench (typical, schematic
netlists, LO 0 dBm, mid code) then gave a quadrature error of -1.90 deg at
2.4 GHz and -29.7 deg at 5.2 GHz, against 2.01 and 1.60 deg before.

Cause: the kit's sg13_hv_pmos derives source and drain junction area and
perimeter from w and ng of each instance, and the floating midpoint of each
varactor pair is that junction. An AC run of one bit-3 pair (typical, one
gate driven, the other grounded, source and drain at 3 V or 0 V through the
bit's rppd) gives the figures below.

.. list-table::
   :header-rows: 1

   * - Bit 3 of bank A
     - On, 2.4 GHz
     - Off, 2.4 GHz
   * - 8 separate units, 4 fingers each (before the repack)
     - 518 fF, Q 7.5
     - 189 fF, Q 2.7
   * - one pair, 32 fingers of 2.75u (repack)
     - 407 fF, Q 3.8
     - 37 fF, Q 0.65
   * - one pair, 8 fingers of 11u (fix)
     - 451 fF, Q 3.0
     - 132 fF, Q 1.35

The repack lost most of the off-state capacitance, so the fixed part of each
bank fell by about 240 fF in bank A, and the banks became lossier. Channel
length does not set this loss: the same pair at 1u and 0.5u gave Q 3.3 and
3.0. Re-centring C1, C2 and the terminations around the 32-finger bits
(AC sweeps of the whole LO path at its operating point, least-squares fit of
both bands' arm quadrature) reached 0 deg in both bands only with RTI near
33 ohm and the arms 5.6 dB apart at 5.2 GHz.

Fix: each finger is a whole unit (ng = 2^k, 11u fingers in bank A and 7u in
bank B), and the network was re-centred on these bits: C1 25.48u, C2 13.66u,
RTI 3.65u (51 ohm) and RTQ 6.28u (85 ohm), all 20u wide. Among the finger
counts and unit sizes fitted the same way, 2 fingers a unit left 4.9 and
5.5 deg at slow and fast at 2.4 GHz, and 13u and 8u units left 2.8 and 3.3
deg but brought the input to 32 ohm at 5.2 GHz. The chosen bits leave the
figures below (lo_path, schematic netlists, mid code, LO 0 dBm).

.. list-table::
   :header-rows: 1

   * - Corner
     - quad_err 2.4 / 5.2 GHz
     - trim_up / trim_dn 2.4 GHz
     - trim_up / trim_dn 5.2 GHz
     - Input, 2.4 / 5.2 GHz
   * - typical
     - -0.11 / 0.17 deg
     - 17.7 / -18.1 deg
     - -23.7 / 17.0 deg
     - 40.7-12.5j / 33.5-9.0j ohm
   * - slow
     - -3.55 / -0.84 deg
     - 17.0 / -17.1 deg
     - -20.4 / 15.2 deg
     - 40.7-13.7j / 32.8-9.1j ohm
   * - fast
     - 3.82 / 0.88 deg
     - 18.0 / -19.0 deg
     - -27.7 / 18.9 deg
     - 40.9-11.1j / 34.5-8.7j ohm

The input stays near 40 and 34 ohm whatever the fit, about what the values
from before the repack give with these bits (38 and 36 ohm in the same AC
sweep), because the varactor loss sits in both arms.
