===============================================
ngspice reads a band name such as 5g2 as 5 giga
===============================================

The lo_path bench printed its 2.4 GHz figures as quad_err_2000000000_deg and
lost the 5.2 GHz ones. A control variable set to 2g4 or 5g2 is read as a
number with a giga suffix when it is expanded, so both bands got numeric names
and one overwrote the other.

Fix: the band tag now starts with an underscore (_2g4, _5g2), which is never
read as a number, and the band is chosen by comparing the frequency exactly.
Found in the lo_path bench at typical on schematic netlists.
