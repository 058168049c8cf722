==================================================
Icarus crashes on indexed task outputs in irr_main
==================================================

The record reader of the irr tool wrote each parsed value straight into an
element of an automatic array through a task output, and vvp crashed. $sscanf
cannot write into an array element either.

Fix: every value passes through a scalar first and is then stored. The irr
cases of ``make test`` cover the reader.
