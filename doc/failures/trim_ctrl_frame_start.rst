==================================================
Frame start of the test port fed t_le into t_clk logic
==================================================

The first cut of trim_ctrl cleared its bit counter by sampling t_le as data
in the t_clk domain, so that clocks while t_le was high were ignored. The
stock flow's clock-tree step then took the gates behind t_le for clock nets.
Timing repair after the tree found negative slack on them and stopped with
ODB-0445, and no routed block came out.

Cause: t_le is the clock of the register file, and any gate that it reaches
in front of a t_clk flop's data pin sits on a clock net as far as the tree
builder is concerned.

Fix: t_le now drives clock pins only. A flop on the falling t_le sets a
toggle to the inverse of the value last seen by the t_clk side, and the
first t_clk after it restarts the count at one. The routed block has no
violation and positive setup and hold slack at the slow and fast libraries
(flow bench).

A second slip came out of the testbench on the way. The toggle was first
flipped rather than set from the seen value, so two t_le pulses with no bit
between them cancelled and the bits of two half frames were counted as one
frame. The testbench now sends such a split frame and expects no change.
