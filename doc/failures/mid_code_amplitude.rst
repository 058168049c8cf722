===========================================
I/Q gain ratio at the mid code, fast corner
===========================================

The chip bench at fast (first whole-macro run at the three corners,
schematic netlists) gave 21.97 dB of image rejection at 2.4 GHz at the mid
code, under the 22 dB of the function rows. The phase error was 6.1 degrees
and the I/Q gain ratio -1.03 dB.

Cause: the Q arm of the network drives its balun about 3.8 dB less than the
I arm at 2.4 GHz (lo_path bench, typical, LO 0 dBm: 228 and 148 mV), and the
pair does not limit fully at those levels. With equal tails the LO at the
I quad was 0.87 dB (typical) to 1.49 dB (fast) larger than at the Q quad,
and the partly switched quads pass about two thirds of that to the IF.

Fix (first attempt): the balun DAC's fixed units were moved from 33 on I and
34 on Q to 31 and 36, so the mid code gives Q 43 units of tail against 39 on
I (0.85 dB). Chip bench, fast: 24.53 dB at 2.4 GHz and 38.16 dB at 5.2 GHz,
gain ratio -0.53 and 0.01 dB. The phase error at fast, 5.8 degrees at
2.4 GHz, is the network's own corner shift and is left to the trim.

The full sign-off run of 2026-12-22 on the final design (schematic netlists)
gives 24.31 dB at fast, 2.4 GHz, in the chip bench.

Later change: the skew balanced the ratio at one LO level only. Once each
balun gained a pre-amplifier that switches its pair fully (design failure
note "I/Q ratio at the quads following LO power (DR21)"), the fixed units
went back to 33 and 34, which gives 41 units to each tail at the mid code.
