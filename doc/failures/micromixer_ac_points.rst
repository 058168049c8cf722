==============================================
One AC point from a two-point linear sweep
==============================================

The first micromixer bench swept both bands with ac lin 2 2.4e9 5.2e9 and
read each band by its index. ngspice returned a single point at 2.4 GHz, so
every index of the 5.2 GHz band failed and the run gave no figure (signoff
sim of the micromixer bench at typical, extracted). A linear sweep of two
points in ngspice holds only the start frequency, while three points give
the start, the middle and the stop.

Fix: the bench runs one AC point for each band, as the ports bench does, and
keeps the worst return loss of the two in a vector of the const plot, which
destroy all leaves in place.
