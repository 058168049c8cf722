==================================================
I/Q ratio at the quads following LO power (DR21)
==================================================

The baluns were meant to limit, so that the LO at each quad depends on its
tail current alone. In the lo_path bench (typical, schematic netlists, mid
code, repacked varactor banks) a 6 dB LO step moved the I amplitude at its
quad by 0.96 dB and the Q amplitude by 1.71 dB at 2.4 GHz, so the I/Q ratio
moved by 0.74 dB and the quadrature by 0.86 deg.

A copy of the lo_path deck with probes at every stage located the
dependence (typical, mid code, 2.4 GHz, fundamental at each node).

.. list-table::
   :header-rows: 1

   * - Node
     - I/Q ratio at -3 / 0 / +3 dBm
     - I/Q phase at -3 / 0 / +3 dBm
   * - arm voltage
     - 2.36 / 2.36 / 2.36 dB
     - -88.91 / -88.91 / -88.91 deg
   * - pair input (base to base)
     - 2.37 / 2.37 / 2.37 dB
     - -88.93 / -88.93 / -88.93 deg
   * - pair output (cascode collector currents)
     - 0.19 / -0.32 / -0.56 dB
     - -88.50 / -88.10 / -87.63 deg
   * - quad input
     - 0.19 / -0.32 / -0.56 dB
     - -88.50 / -88.10 / -87.63 deg

Cause: the network and the balun inputs are linear, and the whole change
arises in the pair. With 117 to 308 mV at its base the single pair is only
partly switched (4.6 to 12 times Vt), so its output grows with drive, and
faster on the weaker Q arm, and its phase moves with the switching. At
5.2 GHz, where the arms were within 0.16 dB, each amplitude still moved by
1.3 to 1.4 dB. The skewed DAC tails (39 against 43 units at the mid code)
had only balanced the ratio at one LO level.

Fix: each balun has a pre-amplifier ahead of the pair. Q5 and Q6 (Nx=1),
biased from vb_casc through 5.3 kohm, with a 1.54 kohm rppd tail (1.2 mA at
typical) and 0.33 kohm loads, drive the pair through 0.3 pF on each base.
Its 0.32 to 0.46 V peak differential output (typical, -3 to +3 dBm, both
bands) switches the pair fully at every LO level, so the pair's output is its tail current
times its load. The DAC's fixed units became 33 and 34, which gives 41 units
to each tail at the mid code, and the loads became 92 ohm to keep about
100 mV at the quads. The LO path draws 6.10 mA at typical instead of 3.74 mA.

The same probes after the fix (typical, 2.4 GHz) give 0.016, 0.005 and
-0.002 dB and -89.83, -89.89 and -89.93 deg at the pair output. lo_path then
gives the spreads below over -3, 0 and +3 dBm at the mid code.

.. list-table::
   :header-rows: 1

   * - Corner
     - amp_ratio spread 2.4 / 5.2 GHz
     - quad_err spread 2.4 / 5.2 GHz
   * - typical
     - 0.018 / 0.010 dB
     - 0.10 / 0.07 deg
   * - slow
     - 0.006 / 0.010 dB
     - 0.08 / 0.17 deg
   * - fast
     - 0.053 / 0.038 dB
     - 0.25 / 0.23 deg

The largest Vce in lo_path at fast and LO +3 dBm is 1.239 V, on Q5. The
bench's ideal vb_pair sits 0.19 V above the bias cell's at fast, so a copy
of the deck with the bias cell in place of its stand-ins was run at fast,
LO +3 dBm: 1.366 V, on the switching pair. The previous balun gives 1.466 V
in that deck, close to the chip bench's 1.463 V. The pair no longer sees the full arm
swing on one base, and the pre-amplifier's own Vce stays near
vdd - vb_casc + Vbe, 1.18 V at fast.
