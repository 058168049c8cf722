=============================================
IF amplifier gate drops off their gate bars
=============================================

The first build of the drawn IF amplifier failed lvs with 41 nets in the
layout against 27 in the schematic. The gates of every 5 um wide finger
(the nmos half of the input switch, the input and common-mode pairs and
M11 to M13) had no path to their tracks: swap and swapb each lacked two nmos
gates and vcm one (signoff run signoff/if_amp.toml --only drc,lvs). The
script took the gate bar's height as w/2 + 0.22 with w given as the
integer 5, and Tcl's integer division made it 2.22 um in place of 2.72 um.
The via stacks stood 0.5 um short of the bar, on no metal of the gate.

Fix: the script divides by 2.0, so the bar height of every width is exact,
and lvs matched on the next build.
