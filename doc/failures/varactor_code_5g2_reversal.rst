========================================
Varactor code steps backwards at 5.2 GHz
========================================

The varactor DAC is not monotonic in the 5.2 GHz band. Going from code 3 to
code 4 (bits 0 and 1 off, bit 2 on) moves the phase the wrong way, in both
the LO-only code sweep at the quads and the step table taken from the IF
records. The 2.4 GHz band and both bands of the balun-current DAC are
monotonic.

.. list-table::
   :header-rows: 1

   * - Run
     - Step from code 3 to 4
     - Largest step
   * - code_sweep, typical, LO at the quads
     - +0.50 deg against the trend
     - 6.64 deg (code 14 to 15)
   * - trim_steps, slow, -20 C, IF record
     - +0.35 deg against the trend
     - 5.70 deg (code 14 to 15)
   * - trim_steps, slow, 85 C, IF record
     - +0.56 deg against the trend
     - 5.73 deg (code 14 to 15)

Both runs place lo_core from its extraction and the other cells from their
schematics (benches/trim_steps.toml, ``make code-sweep`` and
``make trim-steps``, no mismatch).

Cause: the banks are binary weighted in capacitance, but at 5.2 GHz the phase
of the network is far from linear in that capacitance. At typical the bits
alone move the phase by 2.9, 4.3, 6.9 and 17.4 deg from code 0, so bits 0 and
1 together (7.2 deg) outweigh bit 2. The same curvature makes the steps grow
from 1.4 deg (code 7 to 8 at slow) to 5.7 deg near code 15.

Fix: not made in the banks. The production trim picks its codes from a table
of every code measured at the slow corner, so it assumes no monotonic or
even step, and its refinement starts from a measurement. A redesign of the
bank weights (a larger bit 2, or segmented upper bits) would remove the
reversal and the large upper steps, and is open.
