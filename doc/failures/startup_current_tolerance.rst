=====================================================
Startup bench past its time limit on the drawn cells
=====================================================

With every leaf cell simulated from its extraction and the couplings under
1 fF grounded (tools/ground_caps.py), the startup bench at fast took 1192 s
in the clean-clone CI of commit dd704ef on an 8-core machine, against its
20-minute limit, and typical took 769 s. Its ramp run alone took 17 to
19 minutes. The project's CI of that commit, on another machine, failed
its spec check after 4697 s; the part of its output that it keeps does not
name the item, and the startup bench at fast is the run that was near its
limit.

Cause: with the LO and RF off, Newton met the default current tolerance of
1 pA only after 20 to 34 iterations a time point in the ramp run, against
2 to 4 at 10 pA. At fast the time step held near 2.5 ns up to the end of
the record, although every saved node had settled. With the couplings under
0.1 fF grounded instead, the same bench at fast took 82 s in all, and its
ramp run wrote 3130 rows. A larger Newton limit (itl4 of 40), a larger
charge tolerance (chgtol of 1e-13), a larger truncation tolerance (trtol of
20), reltol of 1e-3 and a voltage tolerance of 10 uV each changed the cost
by 17 % or less (first 4 us of the ramp run at fast); gear replaced by trap
took the ramp run to 467 s. Which device or branch fails the current test
was not found. The chip deck at typical, with the LO on,
takes 4 iterations a time point at either tolerance (first 4 ns).

Fix: the startup deck sets ``.options abstol=1e-11``, a current tolerance
of 10 pA. The circuit and the records are unchanged. In the clean-clone CI
of commit 80bc0af the bench took 257 s over its three corners, and its
longest run 107 s.

Check, outside CI: the startup deck, as ``signoff sim`` wrote it for commit
dd704ef, run whole at the three sign-off corners and, with the corner lines
of its header changed, at the four crossings of benches/crossings.toml, each
at 1 pA and at 10 pA, fourteen ngspice runs side by side on the 8-core
machine, and read by tools/post.py. The bench has no random element, so the
seed plays no part. The largest Vce of the
three runs moved by at most 0.01 mV and the settling time by at most
0.004 us at every corner.

=================  =================  ===================  ============
Corner             Settling, us       Largest Vce, V       CPU time, s
                   1 pA / 10 pA       1 pA / 10 pA         1 pA / 10 pA
=================  =================  ===================  ============
typical            1.0002 / 1.0002    1.28421 / 1.28421    726 / 96
slow               1.0043 / 1.0041    1.21319 / 1.21319    347 / 84
fast               0.9939 / 0.9952    1.42522 / 1.42522    1149 / 111
slow_cold_high     1.0041 / 1.0041    1.40965 / 1.40966    374 / 88
fast_hot_low       0.9959 / 0.9940    1.15611 / 1.15611    984 / 99
slow_bcs_passives  0.9952 / 0.9913    1.19807 / 1.19807    355 / 85
fast_wcs_passives  1.0051 / 1.0042    1.43201 / 1.43201    1140 / 119
=================  =================  ===================  ============

The CPU times are those of the whole deck, three runs, with up to fourteen
runs sharing the machine. At 1 pA the ramp run at fast took 7670 time
points and 258182 iterations and wrote 6179 rows, as in CI; at 10 pA it
took 3189 time points and 12666 iterations and wrote 3127 rows.
