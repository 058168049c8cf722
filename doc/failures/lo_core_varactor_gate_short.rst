==========================================================
Varactor bit node shorted to its gate through the gate bar
==========================================================

The first varactor bank (bank A alone, signoff lvs) found the LO net lo_in
joined to all four bit nodes sa0 to sa3 and to the bit resistors. The Metal2
strap that took each bit node up to its resistor ran across the generator's
Metal2 gate bar, which covers the first source/drain strip.

Fix: each bit's source/drain strap leaves the device sideways on Metal2 and
rises outside the guard ring, and the gates drop on Metal4 from a point
between two strips. Bank A and bank B then matched their schematic with no
other change.

The same run showed 260 M2.b errors (0.15 um between the generator's
source/drain Metal2 strips and its Metal2 gate bar) and 8 M1.e errors where a
2 um wide Metal1 bridge between two guard rings widened the ring beside the
gate bar. The MOS devices are now drawn with viasrc 0 and viadrn 0 (bare
Metal1 strips, strapped by the script), and the rings are joined along
their outer sides with a 0.16 um strip that adds no width.
