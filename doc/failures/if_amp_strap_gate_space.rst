======================================================
Metal2 straps beside the gate bars of the 2 um devices
======================================================

In the IF amplifier the source and drain straps and the gate bars are
0.5 um Metal2 lines along a row. A 2 um wide device has its gate bar
centred 1.22 um off the row's axis. A strap on the same side at 0.5 um
left 0.22 um to the bar over the strap's whole run, against the 0.24 um of
the kit's rule Mn.e (space beside a line wider than 0.39 um, over a run of
more than 1.0 um). That happened at mt1, m7p, m7n, m8p and m8n of
layout/if_amp.tcl, where the drain strap spans several vias and the gate
bar is on the drain's side.

The sign-off's DRC did not show it. It runs the kit's KLayout deck, whose
Mn.e check is a shielded separation between Metal(n) and its own part wider
than 0.39 um. That part holds a copy of the strap itself, which shields
the pair here, where both lines are wide. A KLayout separation of Metal2 against
its wide part on the old cell gave no pair shielded and 10 edge pairs
unshielded.

Fix: each strap lies 0.5 um off the axis, or at the bar's offset less
0.78 um where that is nearer (0.44 um for the 2 um devices, 0.28 um from
the bar). A one-off KLayout measurement of Metal2 to Metal5 (spaces under
0.24 um with a projection over 1.0 um, next to a part wider than 0.39 um)
found the five places on the old cell and none on the new one, nor in the
other five drawn cells. It is not a check of the project or of CI.

On the extraction, outp and outn gain 1.05 fF to vss and ibias loses
1.54 fF; Magic's wiring capacitance goes from 686.6 to 682.5 fF and the
loop phase margin from 62.34 to 62.35 deg (signoff run
signoff/if_amp.toml, both cells, 2026-12-25).
