======================================================================
Iroise-Quad: dual-band 2.4/5.2 GHz quadrature down-converter datasheet
======================================================================

1. Description
==============

Iroise-Quad is a quadrature down-converter hard macro for a WLAN receiver on
IHP SG13G2. It converts an RF input in the 2.4 or 5.2 GHz band to
differential I and Q outputs at the IF and reaches an image rejection of at
least 30 dB in both bands and at every corner once its trim codes are set in
production test.

A single-ended LO is split into I and Q by a dual-band CR-LR network. Its
parallel L1-C1 arm and series L2-C2 arm resonate at about 3.53 GHz, so the
arms stay 90 degrees apart at every frequency and have equal amplitude at
2.4 and 5.2 GHz. MOS varactor banks in both arms trim the phase. Each arm
drives a limiting balun, a pre-amplifier that fully switches an
emitter-coupled npn13G2 pair, and the pair's tail current sets the LO
amplitude at its switching quad. A 4-bit DAC steers the two tails against
each other to trim the I/Q amplitude ratio. A micromixer converts the 50 ohm
RF input into a current that the I and Q quads share, and two fully
differential IF amplifiers with resistive feedback drive the outputs. The
quadrature sense of the network reverses between the bands, so the band bit
crosses the Q amplifier's inputs in the 5.2 GHz band, and Q lags I at the
outputs for RF above the LO in both bands.

The LO core (network, varactor banks, balun DAC, both baluns and both quads)
and the micromixer are drawn, and every bench that places them simulates
their extractions. L1 and L2 are lumped models with a Q of 10 and are not drawn. A
test controller on the 1.2 V supply holds the codes of both bands, the band
bit and the test-bus select, written through a three-wire test port.

The LO and RF enter on the left of the block diagram, the IF leaves on the
right, and the trim codes and bias enter from below.

::

            +------------------------ lo_core (drawn) ---------------------------+
   lo_in ---+--L1--C1+bank A--arm_i--Rt   pre-amp, pair I ---> quad I -----------+--> if_amp I --> if_ip, if_in
            |                                                    ^               |
            +--L2--C2+bank B--arm_q--Rt   pre-amp, pair Q ---> quad Q -----------+--> if_amp Q --> if_qp, if_qn
            |        ^                       ^ tails             ^               |     (band swap)
            |   varactor code            balun_dac code          |               |
            +----------------------------------------------------|---------------+
   rf_in ----------------------------------------------------- micromixer
   ibias --> bias --> rails and legs of every block --> test_bus --> tbus
   12 control bits at 1.2 V --> level_shifter (12) --> codes, band, test-bus select

2. Pins
=======

The macro has the pins below. lo_in sits at 0 V DC through L1 and the I
termination. rf_in sits at about one Vbe and needs an off-chip DC block of
100 pF, the block of every bench. The settling row of section 3 holds with
that block and is not promised for a larger one, which charges through the
50 ohm source for longer after power-up.
The ibias voltages are the bias cell's operating point on the bias bench
(signoff/bias.toml, bias cell extracted) at the corners of section 3.

=============================  =========  ===================================  ==========================================
Pin                            Direction  Level                                Function
=============================  =========  ===================================  ==========================================
vdd, vss                       supply     2.7 to 3.3 V, 0 V                    Analog supply and ground; vdd must rise from 0 V over at least 1 µs (section 3)
vdd_dig                        supply     1.2 V ±10%                           Test controller and level-shifter inputs
lo_in                          input      0 dBm ±3 dB from a 50 ohm source     LO at 2.4 or 5.2 GHz, input impedance in section 3.1
rf_in                          input      50 ohm, -20 dBm largest              RF, tested 20 MHz above the LO, input impedance in section 3.1
ibias                          input      100 µA at 27 C, PTAT                 Bias current, sunk into a diode at 1.05 V (typical), 1.07 V (slow), 1.04 V (fast)
if_ip, if_in, if_qp, if_qn     output     common mode 1.35 V                   I and Q outputs, each pair loaded by 2 kohm across it and 1 pF from each pin to ground
tbus                           analog     0 V to vdd                           Test bus, open at select code 0, after reset and with vdd_dig off
t_clk, t_data, t_le            input      1.2 V CMOS, t_clk 50 MHz at most     Three-wire test port
rst_n                          input      1.2 V CMOS, active low               Controller reset, held low until vdd_dig is valid
=============================  =========  ===================================  ==========================================

3. Electrical characteristics
=============================

Unless a row states otherwise, the LO is at 0 dBm at the band centre (2.4 or
5.2 GHz), the RF tone is at -40 dBm and 20 MHz above the LO, both through
50 ohm, ibias is 100 µA at 27 C and proportional to absolute temperature,
each IF output pair carries its load of section 2, and both codes are at the
mid code 8. Rows after trim use the codes that the model's trim search
picks at that corner (section 4.2), and the production-trim row uses the
codes that the tester's procedure picks for each mismatch sample (section
4.5). Image rejection is computed from the
measured IF gain and phase imbalance.

The power-up rows hold for vdd rising from 0 V over at least 1 µs, the
startup bench's ramp, with the 100 pF RF DC block of section 2. A faster
rise fails: at 100 ns an npn13G2 goes past 1.5 V at the fast corner. No
bench of the project runs a rise faster than 1 µs.

Every row is judged at the corners of the following table, each of which
moves process, supply, temperature, passives and HBTs together.

=======  =======  =====  =======  ===========  ==========================
Corner   Process  vdd    vdd_dig  Temperature  Resistors, capacitors, HBT
=======  =======  =====  =======  ===========  ==========================
typical  tt       3.0 V  1.2 V    27 C         typical
slow     ss       2.7 V  1.08 V   -20 C        wcs
fast     ff       3.3 V  1.32 V   85 C         bcs
=======  =======  =====  =======  ===========  ==========================

.. generated: electrical

.. Written by tools/datasheet_tables.py from a signoff values.csv.

The figures below come from the CI run of commit 2a308cb on 2026-12-23, which
ended SIGNOFF PASS. Each is the worst of its row at that corner, against the
limit of the specification. A dash marks a corner at which the row is not
judged, and a stretch row gates nothing. In the source column, extracted core
means transistors with the LO core simulated from its extraction, each
multi-finger MOS merged into one device of ng fingers, and every other cell
from its schematic, and schematic means transistors from the schematics alone.
The 5.2 GHz network is centred on the varactors' series loss as the kit's hv
PMOS card gives it for such a merged device. With every finger simulated as a
device of its own, the 5.2 GHz quadrature reads 43 to 44 deg off (lo_core
bench, design review section 6.2, "Cases met while drawing the core").

======================================================  =============  ====  =======  =====  =====  =====================
Parameter                                               Limit          Unit  Typical  Slow   Fast   Source
======================================================  =============  ====  =======  =====  =====  =====================
Image rejection after trim, 2.4 GHz                     at least 30    dB    58.60    41.80  56.77  extracted core
Image rejection after trim, 5.2 GHz                     at least 30    dB    49.55    68.53  43.62  extracted core
Conversion gain, 2.4 GHz, LO -3 dBm                     at least 10    dB    17.52    17.65  17.12  extracted core
Conversion gain, 5.2 GHz, LO -3 dBm                     at least 10    dB    17.42    17.57  17.04  extracted core
Gain change at -20 dBm RF, 2.4 GHz                      at most 1      dB    0.15     0.23   0.10   extracted core
IF amplifier loop phase margin                          at least 55    deg   66.37    70.72  61.89  schematic
Mismatch yield, 22 dB before trim, 2.4 GHz              at least 0.95        -        1.00   -      extracted core
Mismatch yield, 22 dB before trim, 5.2 GHz              at least 0.95        -        1.00   -      extracted core
Supply current at 3.0 V                                 at most 21     mA    11.38    -      -      extracted core
Phase trim reach each way, 2.4 GHz                      at least 12    deg   16.72    -      -      extracted core
Phase trim reach each way, 5.2 GHz                      at least 12    deg   17.41    -      -      extracted core
Amplitude trim reach each way, 2.4 GHz                  at least 1.5   dB    1.84     -      -      extracted core
Amplitude trim reach each way, 5.2 GHz                  at least 1.5   dB    1.70     -      -      extracted core
Largest npn13G2 Vce, LO +3 dBm, RF -20 dBm              at most 1.5    V     1.252    1.237  1.361  extracted core
Largest npn13G2 Vce at power-up, vdd rise 1 µs or more  at most 1.5    V     1.286    1.213  1.425  extracted core
Image rejection at mid code, typical                    at least 22    dB    49.55    -      -      extracted core
Image rejection at mid code                             at least 22    dB    49.55    37.43  34.58  extracted core
Settling time after supply ramp, 100 pF RF DC block     at most 10     us    1.00     1.00   0.99   extracted core
Model conversion gain error                             at most 1      dB    0.05     0.04   0.06   model, extracted core
Controller testbench failures                           at most 0            0        -      -      RTL and model
Unknown controller outputs after reset                  at most 0            0        -      -      RTL and model
Controller routing and DRC violations                   at most 0            0        -      -      flow
Controller setup slack                                  at least 0     ns    0.788    -      -      flow
Controller hold slack                                   at least 0     ns    0.133    -      -      flow
Largest npn13G2 Vce, test-bus switching                 at most 1.5    V     1.358    1.336  1.397  extracted core
Test-bus gates on at select code 0                      at most 0            0        0      0      schematic
RF input return loss                                    at least 10    dB    29.83    24.27  36.63  extracted core
Image rejection at mid code, LO -3 dBm                  at least 22    dB    52.13    38.57  34.93  extracted core
Image rejection at mid code, LO +3 dBm, RF -20 dBm      at least 22    dB    47.42    36.69  34.10  extracted core
Image rejection after production trim, 40 samples       at least 30    dB    -        38.16  -      extracted core
Image rejection after trim, LO -3 and +3 dBm            at least 30    dB    46.60    37.35  43.61  model
Image rejection left by IF amplifier mismatch           at least 40    dB    -        41.96  -      schematic
Noise figure, DSB estimate, 2.4 GHz (stretch)           at most 12     dB    18.24    17.67  19.12  extracted core
Noise figure, DSB estimate, 5.2 GHz (stretch)           at most 12     dB    18.40    17.94  19.11  extracted core
Image rejection after trim, typical, 2.4 GHz (stretch)  at least 40    dB    58.60    -      -      extracted core
Image rejection after trim, typical, 5.2 GHz (stretch)  at least 40    dB    49.55    -      -      extracted core
======================================================  =============  ====  =======  =====  =====  =====================

.. end generated: electrical

3.1 Port impedance
------------------

The LO and RF input impedances below come from the ports bench, a
small-signal run of the whole macro with the LO core extracted and the LO
and RF sources off (``signoff sim signoff/iroise_quad.toml ports`` at each
corner, 2026-12-23; the CI run of commit 2a308cb gave the same RF return
loss). Each cell gives the impedance in ohm and the return
loss against 50 ohm in brackets, at varactor codes 0, 8 and 15. No pad or
ESD capacitance is included at either pin.

=======  =======  ===================  ===================  ===================  ===================
Corner   Band     LO, code 0           LO, code 8           LO, code 15          RF, every code
=======  =======  ===================  ===================  ===================  ===================
typical  2.4 GHz  36.0-j14.2 (12.8)    44.6-j23.3 (12.2)    54.2-j34.6 (10.0)    53.0-j0.8 (30.5)
typical  5.2 GHz  36.4-j9.8 (14.3)     29.8-j7.7 (11.4)     21.6-j9.3 (7.6)      52.9-j1.7 (29.8)
slow     2.4 GHz  37.2-j16.3 (12.6)    44.3-j26.5 (11.1)    50.4-j39.0 (8.8)     56.3-j0.9 (24.4)
slow     5.2 GHz  35.2-j9.1 (13.9)     29.5-j7.6 (11.3)     22.3-j9.2 (7.9)      56.2-j1.9 (24.3)
fast     2.4 GHz  34.9-j12.3 (12.9)    44.6-j20.3 (13.3)    57.2-j29.4 (11.3)    49.8-j0.7 (42.9)
fast     5.2 GHz  38.3-j10.6 (15.0)    30.2-j7.8 (11.6)     20.8-j9.5 (7.3)      49.7-j1.4 (36.6)
=======  =======  ===================  ===================  ===================  ===================

The LO input is not a 50 ohm port. Its impedance follows the band and the
varactor code, because the network's arms are terminated in 65 and
128 ohm, and the return loss falls to 7.3 dB at code 15 in the 5.2 GHz
band. The LO rows of this datasheet hold for a source of 50 ohm at its
available power, so they include that mismatch loss, but the LO buffer
that drives the macro sees a load that moves with each die's trim code.
The RF input meets the project row of at least 10 dB return loss in both
bands at every corner.

3.2 Noise figure
----------------

ngspice has no periodic noise analysis, so the double-sideband noise figure
is an estimate. The noise bench first runs an LO-only transient of the
front at the corner and band, with the LO core extracted, and takes the
voltages of the four quad bases at 16 instants of one LO period. Two
transients with the RF tone at the LO frequency, in cosine and sine phase,
give the first-harmonic conversion gain from the source to each IF output.
At each instant the bases are then held at their transient voltages and
``.noise`` reads the IF outputs at 20 MHz and the RF stage's output noise
current at the band. The RF stage's share at the IF is replaced by its
share at the band, and the output noise averaged over the instants is
divided by both sidebands of a 290 K, 50 ohm source at the first-harmonic
gain. Known-answer cases of an ideal multiplying mixer, put through the
same computation, read within 0.02 dB of their analytic noise figures
(``make test``).

The estimate leaves out the noise of the LO path and quads at the LO
harmonics that the switching mixes down, the RF stage's noise between the
band and the LO harmonics, and the IF chain's shape between DC and 20 MHz
beyond the ratio of its frozen transfers. The figures below are the noise
bench's (``signoff sim signoff/iroise_quad.toml noise`` at each corner,
2026-12-23, LO core extracted), each the worse of the I and Q outputs.

=======  ===========  ===========  ===============================
Corner   2.4 GHz      5.2 GHz      LO at the I quad bases, 2.4 /
                                   5.2 GHz (mV, peak differential)
=======  ===========  ===========  ===============================
typical  18.24 dB     18.40 dB     100.8 / 103.2
slow     17.67 dB     17.94 dB     88.9 / 91.6
fast     19.12 dB     19.11 dB     112.5 / 114.3
=======  ===========  ===========  ===============================

The estimate misses the 12 dB stretch limit in both bands.

4. Trim
=======

4.1 Trim codes
--------------

Each band has its own 4-bit varactor code and 4-bit balun code, so the trim
grid holds 16 by 16 code pairs a band. Both codes reset to the mid code 8,
at which the network is centred, and leave 8 steps below it and 7 above.
The codes of the selected band drive the LO core through level shifters.
The table gives what each code moves.

=============  ====  ===================================================================
Code           Bits  Effect
=============  ====  ===================================================================
Varactor code  4     Bank A across C1 takes the code and bank B in the C2 arm its
                     inverse, so the arms move in opposite directions and the I/Q
                     phase changes. The sign of the change reverses between the bands.
Balun code     4     The balun DAC steers the two PTAT tail currents in opposite
                     directions, which sets the LO amplitude ratio at the quads and,
                     through the quads' moderate switching, the I/Q gain ratio at IF.
=============  ====  ===================================================================

The reach of both codes each way from the mid code, measured at the quad
outputs, is given in section 3 (trim_span bench, typical, LO core
extracted).

Every code of each DAC was run once at typical with the other at the mid
code, as an LO-only run of the front with the LO at the quad inputs (code
sweep, ``make code-sweep``, LO core extracted, 2026-12-23). The table
gives whether each DAC is monotonic and its largest step between adjacent
codes. The whole sweep is in "Iroise-Quad code sweep".

===================  =======  ==============  =====================================
DAC                  Band     Largest step    Monotonic
===================  =======  ==============  =====================================
Varactor code        2.4 GHz  2.75 deg        yes
Varactor code        5.2 GHz  6.64 deg        no, code 3 to 4 steps back by 0.50 deg
Balun-current code   2.4 GHz  0.417 dB        yes
Balun-current code   5.2 GHz  0.396 dB        yes
===================  =======  ==============  =====================================

The varactor banks are binary in capacitance, but at 5.2 GHz the network's
phase is far from linear in that capacitance, so bits 0 and 1 together
outweigh bit 2, and the steps grow from about 1.4 deg near the mid code to
6.6 deg between codes 14 and 15. Half the largest step near the codes that
a production trim uses bounds the phase left after trim. A single code
near the top of the 5.2 GHz range can leave up to 3.3 deg, about 31 dB on
its own, which the balun code's small phase term can reduce. The
production trim of section 4.5 picks from a table of every code, so it
needs neither monotonic nor even steps.

4.2 Trim search
---------------

For a corner, the model is fitted from that corner's block runs (section 6)
and gives image rejection, phase error and gain ratio at LO 0 dBm for all
256 code pairs of each band. The trim search takes the pair with the
highest rejection. The trim bench then simulates the whole macro on
transistors with the LO core extracted at that pair, and its figures are
the rows after trim in section 3.

The plots and tables of sections 4.2 to 4.4 come from the model_sweep
bench of benches/model.toml, run at each corner by ``make model-sweep``
outside CI on 2026-12-23. Its runs that place the LO core simulate its
extraction, and its quad, IF amplifier and RF-stage runs use the
schematics. The plots are drawn from its results
in build/model/ by ``make datasheet-plots``, which runs
``python3 tools/datasheet_plots.py --model build/model --out doc``.

The search picked the following codes (varactor/balun). The rejection at
the trim code and at the mid code is the model's, at LO 0 dBm and the band
centre.

=======  ==========  ===========  ==========  ==========  ===========  ==========
Corner   2.4 GHz     At trim      At mid      5.2 GHz     At trim      At mid
         code        code (dB)    code (dB)   code        code (dB)    code (dB)
=======  ==========  ===========  ==========  ==========  ===========  ==========
typical  8/8         64.40        64.40       8/8         47.88        47.88
slow     9/8         45.63        37.22       7/8         38.57        38.00
fast     7/8         46.93        34.84       8/8         44.67        44.67
=======  ==========  ===========  ==========  ==========  ===========  ==========

The slow corner's map is shown below. Its 30 dB region holds 12 code pairs
at 2.4 GHz and 8 at 5.2 GHz. At 5.2 GHz one varactor step below the trim
code already gives 28.0 to 29.4 dB, so the search must land on the exact
pair there.

.. figure:: trim_map_slow.png

   Image rejection over the 16 by 16 code grid, slow corner, LO 0 dBm, band
   centre, with the trim code and the mid code marked (model, model_sweep
   bench, LO runs on the extracted LO core). Drawn by
   ``make datasheet-plots``.

4.3 Rejection against LO frequency
----------------------------------

With the codes held at the pair chosen at the band centre, image rejection
falls as the LO moves away from the centre. The loss comes from the
quadrature error, whose largest value over the sweep is 6.8 to 12.4 degrees
in each band and corner, while the limiting baluns keep the I/Q gain ratio
within 0.36 dB. The sweep spans 2.10 to 2.70 GHz and 4.80 to 5.60 GHz in
50 MHz steps.

.. figure:: irr_vs_lo_frequency.png

   Image rejection after trim against LO frequency, LO 0 dBm, codes chosen
   at the band centre, three corners (model, model_sweep bench, LO runs on
   the extracted LO core). Drawn by ``make datasheet-plots``.

The table gives the LO range over which the rejection stays at or above
30 dB, with the edges interpolated linearly in dB between swept points.
Where the sweep ends above 30 dB, the range reaches beyond it.

=======  ============================  ============================
Corner   2.4 GHz band (GHz)            5.2 GHz band (GHz)
=======  ============================  ============================
typical  2.24 to beyond 2.70           5.05 to 5.42
slow     2.22 to 2.63                  4.98 to 5.32
fast     2.25 to beyond 2.70           5.01 to 5.35
=======  ============================  ============================

4.4 Rejection and gain against LO power
---------------------------------------

The codes are chosen at LO 0 dBm, and the LO may lie 3 dB either side. With
those codes, the model gives at least 42.69 dB of image rejection at
2.4 GHz and 37.60 dB at 5.2 GHz at -3 and +3 dBm over the three corners,
both at the slow corner and -3 dBm. The limiting baluns hold the conversion
gain within 0.19 dB over that range at every corner. That worst case was
simulated once on transistors with the LO core extracted (trim_check bench
of benches/model.toml, slow, LO -3 dBm, ``make trim-check``): 40.51 dB at
2.4 GHz and 64.96 dB at 5.2 GHz.

.. figure:: irr_cg_vs_lo_power.png

   Image rejection and conversion gain against LO power, codes chosen at
   0 dBm, RF at -40 dBm, both bands and three corners, with -3 and +3 dBm
   marked (model, model_sweep bench, LO runs on the extracted LO core). The
   model measures the LO-power shift at -3 and +3 dBm and extends it
   linearly beyond. Drawn by ``make datasheet-plots``.

4.5 Production trim
-------------------

A production tester trims each band through the test port in the following
steps.

1. Hold rst_n low until vdd_dig is valid, then release it. Both bands start
   at the mid code.
2. Write address 2 with the band bit of the band to trim and the test-bus
   select at 0.
3. Apply the LO at the band centre and an RF tone 20 MHz above it, digitise
   the I and Q outputs and measure their gain and phase imbalance.
4. Predict the imbalance of all 256 code pairs of the band by adding each
   code's step from the mid code, taken from the code-step table of the
   slow corner, and write the pair with the highest predicted rejection to
   address 0 (2.4 GHz) or 1 (5.2 GHz).
5. Measure again. If a second prediction from this measurement picks
   another pair, write it and measure once more, then keep the better of
   the two trimmed pairs. A band takes at most three measurements.
6. After both bands, write address 2 with the lock bit set.

The registers hold their codes only until the next reset or loss of
vdd_dig, and the macro has no memory of its own for them. The codes found
in test are lost at every reset, so the customer must store each die's
codes and write them again after every reset.

The code-step table (benches/trim_steps.slow.txt, generated by ``make
trim-steps``) holds the phase error and gain ratio of every code of each
DAC with the other at the mid code, both bands, at the slow corner at -20
and 85 C, measured without mismatch as the same IF record that the tester
takes. The tester's procedure runs in the mismatch bench on each of its 40
mismatch samples at the slow corner and both temperature ends, so every
sample is trimmed with its own mismatch (``signoff sim
signoff/iroise_quad.toml mismatch --corner slow``, LO core extracted,
2026-12-23). Every kit device in that bench carries its mismatch draw: the
varactors, baluns, balun DAC and quads of the LO core, the RF stage, the
bias cell and the trim level shifters. The table gives the worst sample
before and after trim.

=======  ===========  =================  =================  ==================
Band     Temperature  Worst before trim  Worst after trim   Samples with a
                      (mid code)                            third measurement
=======  ===========  =================  =================  ==================
2.4 GHz  -20 C        26.14 dB           38.95 dB           2
2.4 GHz  85 C         26.81 dB           38.16 dB           2
5.2 GHz  -20 C        25.41 dB           38.91 dB           2
5.2 GHz  85 C         25.63 dB           41.74 dB           2
=======  ===========  =================  =================  ==================

.. figure:: production_trim_slow.png

   Image rejection of the 40 mismatch samples before trim (mid code) and
   after their own production trim, both bands, slow corner at -20 and
   85 C (mismatch bench, LO core extracted). Drawn by ``make trim-plot``.

No sample came near the 22 dB edge of the yield rows, so the trim moved
the varactor code by at most one step (codes 7 to 9) and the balun code by
up to four steps (codes 4 to 11). The large varactor steps at the top of
the 5.2 GHz range were not needed by any sample.

5. Register map
===============

5.1 Frames
----------

The three-wire port shifts 12-bit frames, most significant bit first. A
falling t_le opens a frame, and t_data is sampled on each rising t_clk while
t_le is low. The rising t_le commits the frame only if exactly 12 bits
arrived, so a short or long frame changes nothing. The frame is laid out as
follows.

========  =======  =====================
Bits      Field    Meaning
========  =======  =====================
11:8      address  register address
7:0       data     register contents
========  =======  =====================

5.2 Registers
-------------

The registers are listed below with their reset values.

=======  ===================================  =====================================================  ===========
Address  Bits 7:4                             Bits 3:0                                               Reset
=======  ===================================  =====================================================  ===========
0        varactor code, 2.4 GHz               balun code, 2.4 GHz                                    8, 8
1        varactor code, 5.2 GHz               balun code, 5.2 GHz                                    8, 8
2        bit 7 lock, bits 6:4 unused          bits 3:1 test-bus select, bit 0 band (1 is 5.2 GHz)    0
=======  ===================================  =====================================================  ===========

Other addresses are ignored. The lock bit can only be set, and it is
cleared by rst_n alone. Once it is set, writes to addresses 0 and 1 are
ignored, while the band bit and the test-bus select stay writable. No
register can be read back.

5.3 Test-bus select
-------------------

The test-bus select connects one bias node to tbus through a high-voltage
transmission gate, as the table shows. Code 0 leaves tbus open.

====  ==========  =====================================
Code  Node        Function
====  ==========  =====================================
0     none        tbus open
1     vb_rf       micromixer bias rail
2     vb_lo       quad base bias rail
3     vb_casc     balun cascode bias rail
4     vb_pair     balun pair base bias rail
5     vcm_if      IF output common-mode reference
6     vtail_i     I balun tail gate
7     vtail_q     Q balun tail gate
====  ==========  =====================================

6. Model
========

6.1 Scope
---------

The real-number model (model/iroise_quad_model.sv) is a SystemVerilog
down-converter for testbenches and for records too long for transistor
runs. It covers, per band, conversion gain, compression, and the I/Q
amplitude ratio and phase error against both codes and against LO power.
It carries the trim search over the full 16 by 16 grid, the image-rejection
maps of section 4 and the LO-frequency sweep of the rejection bandwidth.
The test controller's testbench runs the RTL around it.

6.2 Parameters
--------------

The model reads its parameters from block runs made at the same corner by
tools/model_fit.py, in the trim bench of every CI run and in the
model_sweep bench of benches/model.toml outside CI. The table lists the
runs.

=========================  =========================  ==============================  ===============================================
Run                        Deck                       Netlist                         Parameters
=========================  =========================  ==============================  ===============================================
LO code grid               benches/model/lo_grid.sp   LO core extracted, RF off       LO amplitude at each quad and quadrature error
                                                                                      at codes 0, 8 and 15 of both codes, and at
                                                                                      LO -3 and +3 dBm at the mid code
LO frequency sweep         benches/model/lo_sweep.sp  LO core extracted, RF off       the same at the mid code across each band,
                                                                                      model_sweep bench only
Quad law                   benches/model/quad_law.sp  one quad, schematic             conversion of a quad against LO amplitude
IF amplifiers              benches/model/if_ac.sp     if_amp on quad loads,           IF gain and phase of each channel, which do
                                                      schematic                       not depend on the codes
RF stage                   benches/model/             micromixer, schematic           gain at -40 and -20 dBm, for compression
                           mixer_compression.sp
Front at the mid code      benches/model/front.sp     LO core extracted               conversion gain and imbalance through the
                                                                                      RF stage at the mid code
=========================  =========================  ==============================  ===============================================

The main fitted values of the model_sweep runs of section 4 are listed
below. Vq is the scale of the tanh switching law fitted to each quad's
conversion against LO amplitude, which it follows within 2.4% rms from 49
to 196 mV at every corner. The LO amplitude is the mean of I and Q, peak
and differential at the quad bases. The IF gain is the same in both
channels, and the compression coefficient is the relative change of the RF
stage's gain per square volt of RF pin amplitude.

=======  ================  =================  ==================  =======  ===============
Corner   Vq, 2.4 / 5.2     LO at mid code,    Quadrature error    IF gain  Compression
         GHz (mV)          2.4 / 5.2 GHz      at mid code, 2.4 /  (dB)     coefficient
                           (mV)               5.2 GHz (deg)                (1/V²)
=======  ================  =================  ==================  =======  ===============
typical  45.56 / 45.38     105.0 / 107.4      0.11 / -0.38        5.46     -4.37
slow     45.34 / 45.17     92.5 / 95.1        -1.50 / -1.37       5.61     -7.78
fast     48.01 / 47.82     117.4 / 119.3      2.01 / 0.75         5.28     -1.74
=======  ================  =================  ==================  =======  ===============

6.3 Accuracy
------------

The model is least accurate between the grid nodes in code, because the LO
amplitudes and phase error at the quads are interpolated biquadratically
from codes 0, 8 and 15. The largest error sits at varactor code 7, where the
quadratic smooths over the binary bank's carry into its top bit. LO-only
runs of codes 6, 7, 9 and 10 at the slow and fast corners put the
quadrature error 0.3 to 1.5 deg away from the interpolation, and 1.4 to
1.5 deg at code 7 and 5.2 GHz. At the codes that the search picked, the
model's phase error lay within 1.4 deg of the transistors' and its image
rejection after trim was never more than 3.6 dB above theirs (trim bench,
three corners, LO core extracted). It also takes the shift with LO power measured at
the mid code as valid for every code, and extends it linearly beyond -3 and
+3 dBm. In the LO-frequency sweep, the shift measured at the mid code is
added at the chosen codes. The RF path and the IF amplifiers are taken as
independent of the codes, compression comes from a static cubic, and the IF
outputs are never clipped. The model's conversion gain is compared with the
transistors at the trim code in the trim bench, and the difference is the
model agreement row of section 3.

7. Layout
=========

7.1 LO core
-----------

The LO core is drawn by one Magic script (layout/lo_core.tcl) and holds C1,
C2, the terminations, both varactor banks, both baluns, the balun DAC and
both quads with their loads. The I half lies left of the core's axis and the
Q half is its mirror image, so the baluns, their tails and the routes from
the baluns to the quads match by construction. The DAC sits above the quads
and feeds the tails down the axis. The plot below is drawn by
``make layout-png`` from the GDS that ``make layout`` writes.

.. figure:: lo_core_layout.png
   :width: 90%

   Drawn LO core (build/layout/lo_core.gds).

The table gives the figures of ``signoff run signoff/lo_core.toml`` in the
CI runs of commits ab976aa and 2a308cb on 2026-12-23, which both ended
SIGNOFF PASS with the same figures. The
quadrature error is taken at the quad inputs at the mid codes and LO 0 dBm
(lo_core bench, LO core extracted).

=====================================  ===========  ========================================
Figure                                 Limit        Value
=====================================  ===========  ========================================
Area                                                120750 µm²
DRC errors                             0            0
LVS                                    match        match, 111 devices and 35 ports
Extracted wiring capacitance                        1941 fF
Quadrature error, 2.4 GHz              -7 to +7°    0.19 / -1.39 / 2.06° (typical, slow, fast)
Quadrature error, 5.2 GHz              -7 to +7°    -0.36 / -1.37 / 0.76° (typical, slow, fast)
=====================================  ===========  ========================================

The DRC run leaves out the antenna and density rules. The inductors L1 and
L2 are not drawn, and the extraction holds capacitance only.

7.2 RF stage
------------

The micromixer is drawn by one Magic script (layout/micromixer.tcl) in a
cell of 60.7 by 80.4 µm. Its 32 npn13G2 are the kit's Nx=1 cell at a pitch
of 7.1 µm, in four rows of eight. The common-base rows lie at the top, Q4
(to oip) above Q3 (to oin), which is flipped so that both rows share one
vb_rf base bus. In each row the I half (Q3A, Q4A) and the Q half (Q3B, Q4B)
take the columns a b b a b a a b, which are mirror images of each other and
have a common centroid on the axis. The two output buses of a row swap
tracks on the axis, so each output has two taps on the near track and two
on the far one. The two rows cross in opposite senses, so the I and the Q
pair each carry one Metal2 bridge. The I outputs leave on the left edge and
the Q outputs on the right edge at the same heights, and rf_int and c2 feed
the common-base emitters at points mirrored about the axis.

Q1 and Q2 are eight units each in the two rows below, laid out as
1 2 2 1 2 1 1 2 and its complement, flipped. Every column holds one unit of
each, so both devices share their centroid and their mix of orientations.
R1 and R2 lie at the ends of the array as mirror images, RS lies on the axis
below it with rf_in at the bottom edge, and CDEC lies at the top. A Metal1
substrate ring carries vss and ties every guard ring and the bottom plate of
CDEC. The inner nets rf_int, c2, e1 and e2 are labelled.

.. figure:: micromixer_layout.png
   :width: 60%

   Drawn micromixer (build/layout/micromixer.gds).

The table gives the figures of ``signoff run signoff/micromixer.toml``,
which ended SIGNOFF PASS. The return loss, the transconductance (differential
output current of one half over the pin voltage) and the I/Q imbalance come
from the micromixer bench, small signal with the LO off and each output on a
quad's emitter pair, on the extracted cell.

==========================================  ===========  ==========================================
Figure                                      Limit        Value (typical, slow, fast)
==========================================  ===========  ==========================================
Area                                                     4878 µm²
DRC errors                                  0            0
LVS                                         match        match, 36 devices and 8 ports
Extracted wiring capacitance                             137 fF
RF input return loss, 2.4 GHz               at least 10  26.94 / 22.96 / 34.21 dB
RF input return loss, 5.2 GHz               at least 10  26.16 / 22.69 / 30.76 dB
Transconductance of each half, 5.2 GHz                   9.06 / 8.57 / 9.60 mS
I/Q gain and phase imbalance, 5.2 GHz                    0.0005 dB and -0.004 / -0.005 / -0.003°
==========================================  ===========  ==========================================

The return-loss row is the macro's RF input row, because rf_in reaches this
cell alone. The DRC run leaves out the antenna and density rules, and the
extraction holds capacitance only.

8. Verification and open items
==============================

The figures of section 3 come from ``signoff run`` on
signoff/iroise_quad.toml, which CI runs on every change after building the
netlists, the layouts and their extractions, together with
signoff/lo_core.toml and signoff/micromixer.toml. Each row is judged at the three corners of section 3
unless it names its own. The model sweeps of section 4 are outside CI and
come from ``make model-sweep``. The crossings of process and supply beyond
the three corners are recorded in "Iroise-Quad corner crossings".

The macro is signed off only by a run whose last line reads SIGNOFF PASS.
In the CI run of commit 2a308cb both configurations ended SIGNOFF PASS,
with the four planted faults of signoff/iroise_quad.toml and the layout
fault of signoff/lo_core.toml caught. The open items stand in
signoff/pending, and CI prints them. They are the following.

- The double-sideband noise figure misses its stretch limit of 12 dB, at
  17.67 to 19.12 dB over both bands and the three corners (section 3.2). It
  is an estimate, because ngspice has no periodic noise analysis. A
  stretch row gates nothing.
- The CPU time of CI is over its budget. The clean-clone run of commit
  2a308cb took 225 CPU-minutes and 2064 s on 8 cores, and that of b310f4d
  242 CPU-minutes and 2199 s, against the 150 that
  keep CI within 120 minutes on two cores. The 80 mismatch runs, each with
  its production trim, take about 131 of them.
- The check that image rejection does not move when the IF window opens
  one period later misses its 0.2 dB bound at the mid code and the trim
  codes, where the rejection is 37 to 69 dB. It moves by 0.15 to 4.1 dB
  there, while the phase error moves by at most 0.088 degrees against its
  0.1 degree bound.
- The 5.2 GHz varactor code is not monotonic (section 4.1).
