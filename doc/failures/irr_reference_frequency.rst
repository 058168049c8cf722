=============================================
Post step fitted a reference without its tone
=============================================

The mismatch bench at typical with no mismatch samples ended with "reference
column present but no +fref=HZ" from the irr tool. The records carry the RF
pin voltage as a reference column, and the post step of the mismatch and
trim_span benches did not pass the RF frequency.

Fix: both pass f_lo + 20 MHz, as the chip bench already did. The mismatch
bench then gives 28.3 dB at 2.4 GHz and 32.6 dB at 5.2 GHz at the quad outputs
(typical, schematic netlists, no mismatch).
