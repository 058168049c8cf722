===========================================
$sscanf accepts "." and trailing characters
===========================================

$sscanf stops at trailing characters and reads "." or "-." as zero, so a
garbled wrdata line could pass as a sample of value zero.

Fix: irr_main reads each field twice, the second conversion catching trailing
characters, and every zero is checked against the number grammar again. The
garbled_line and short_row cases of ``make test`` must fail, and do.
